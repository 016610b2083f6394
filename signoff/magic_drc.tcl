# Magic DRC of one layout, full rule style, on the flattened top cell.
# Run by signoff/magic_drc.sh, which sets the Tcl variables below through the environment:
#   DRC_INPUT   GDS (.gds/.gds2) or Magic (.mag) file
#   DRC_TOP     top cell name
#   DRC_REPORT  report file to write
# Report format (one item per line, fields separated by a single tab):
#   magic-drc-report	1
#   input	<path>
#   top	<cell>
#   style	drc(full)
#   total	<integer: error tiles of the flattened cell, from "drc list count total">
#   rule	<integer: error areas with this message>	<message>     (zero or more lines)
#   end	magic-drc-report
drc off
set input $env(DRC_INPUT)
set top $env(DRC_TOP)
set report $env(DRC_REPORT)
if {[catch {
    if {[string match *.mag $input]} {
        addpath [file dirname [file normalize $input]]
        load [file rootname [file tail $input]] -silent
    } else {
        gds read $input
    }
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "no cell $top in $input"
    }
    load $top -silent
    if {[cellname list self] ne $top} {
        error "top cell $top was not loaded"
    }
    select top cell
    set bb [box values]
    if {[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3]} {
        error "top cell $top is empty"
    }
    set flat ${top}_drcflat
    flatten $flat
    load $flat -silent
    select top cell
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "drc style is [drc list style], not drc(full)"
    }
    drc on
    drc check
    drc catchup
    set total [drc list count total]
    if {![string is integer -strict $total]} {
        error "drc list count total returned '$total'"
    }
    set why [drc listall why]
    set fh [open $report w]
    puts $fh "magic-drc-report\t1"
    puts $fh "input\t$input"
    puts $fh "top\t$top"
    puts $fh "style\t[drc list style]"
    puts $fh "total\t$total"
    foreach {msg boxes} $why {
        regsub -all {[\t\n\r]+} $msg { } msg
        puts $fh "rule\t[llength $boxes]\t$msg"
    }
    puts $fh "end\tmagic-drc-report"
    close $fh
} err]} {
    puts "MAGIC-DRC-ERROR: $err"
    quit -noprompt
}
puts "MAGIC-DRC-DONE"
quit -noprompt
