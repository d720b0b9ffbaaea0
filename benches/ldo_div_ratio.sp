* ==================================================================================================
* ldo_div_ratio.sp  ldo_div alone: FB and PGS ratios at VOUT = 0.9 V
* ==================================================================================================
* ---- VOUT held at 0.9 V through 10 ohm -----------------------------------------------------------
Vout   VS    0     0.9
Rout   VS    VOUT  10
Xdut   VOUT  FB    PGS   0     ldo_div

* ---- loads: ldo_ea's M2 gate on FB, pg_comp's M1 gate on PGS -------------------------------------
Cfb    FB    0     1.6p
Cpgs   PGS   0     20f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
op
let fb_ratio  = v(fb) / v(vout)
let pgs_ratio = v(pgs) / v(vout)
let i_na      = -1e9 * i(Vout)
* set points of the IP: FB 0.5512 (0.9 V from VREF with ldo_ea's offset), PGS 0.5/0.848
let fb_err    = 100 * abs(fb_ratio / 0.5512 - 1)
let pgs_err   = 100 * abs(pgs_ratio / 0.5896 - 1)
let ratio_err = fb_err
if pgs_err > fb_err
  let ratio_err = pgs_err
end
* alive: current through the string and both taps strictly inside it, in order
if (i_na < 10) | (v(fb) <= 0.01) | (v(pgs) <= v(fb)) | (v(pgs) >= v(vout))
  let ratio_err = 100
end
echo "fb_ratio = $&fb_ratio"
echo "pgs_ratio = $&pgs_ratio"
echo "i_na = $&i_na"
echo "ratio_err_pct = $&ratio_err"
.endc
.end
