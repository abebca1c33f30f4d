# Draws each device of a block's list with the kit's Magic generators and
# writes it as a GDS cell of its own. Run as
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> devices.tcl <list> <folder>
# where each line of the list is: cell device key value ...

set listfile [file normalize [lindex $argv end-1]]
set outdir [lindex $argv end]
file mkdir $outdir

set handle [open $listfile r]
set lines [split [read $handle] "\n"]
close $handle

# Magic names a saved cell after its path, so work inside the folder
cd $outdir

foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    set cellname [lindex $line 0]
    set device [lindex $line 1]
    set settings [lrange $line 2 end]
    if {[llength $settings] % 2} {
        puts stderr "devices.tcl: odd key list for $cellname"
        exit 1
    }

    load $cellname -silent
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $settings {
        if {![dict exists $parameters $key]} {
            puts stderr "devices.tcl: $device has no parameter $key"
            exit 1
        }
        dict set parameters $key $value
    }
    box values 0 0 0 0
    if {[catch {sky130::sky130_fd_pr__${device}_draw $parameters} message]} {
        puts stderr "devices.tcl: $cellname: $message"
        exit 1
    }
    save $cellname
    gds write $cellname.gds
}
quit -noprompt
