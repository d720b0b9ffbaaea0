# ==================================================================================================
# ngrun.tcl  deck files and batch ngspice runs for command benches
# ==================================================================================================
namespace eval ngrun {
    variable who bench              ;# the caller's name, first on each error line
}

proc ngrun::fail {msg} {
    variable who
    puts stderr "$who: $msg"
    exit 1
}

proc ngrun::slurp {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc ngrun::spit {path text} {
    set f [open $path w]; puts $f $text; close $f
}

# deck NAME.sp in dir, log NAME.log; an ngspice error line fails the caller
proc ngrun::run {dir name text} {
    spit [file join $dir $name.sp] $text
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} err]
    cd $here
    if {$status} { fail "ngspice failed on $name ($err); see [file join $dir $name.log]" }
    set log [slurp [file join $dir $name.log]]
    if {[regexp -line -nocase {^.*(error|failed|aborted|too small).*$} $log bad]} {
        fail "ngspice on $name: $bad"
    }
}

# the caller's namespace gets fail, slurp, spit and run
proc ngrun::use {ns who_} {
    variable who $who_
    foreach p {fail slurp spit run} { interp alias {} ::${ns}::$p {} ::ngrun::$p }
}
