# ---------------------------------------------------------------------------
# sar_core.tcl  Magic drawing of the orochargesar core
# ---------------------------------------------------------------------------
# Usage, from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sar_core.tcl

set output build/layout
file mkdir $output

source layout/common.tcl
source layout/ota.tcl
source layout/switches.tcl
source layout/capnet.tcl
source layout/core.tcl

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
draw_ota
select top cell
puts "ota: [box values]"
gds write [file join $output ota.gds]
draw_switches $output

draw_capnet
select top cell
puts "capnet: [box values]"
gds write [file join $output capnet.gds]

draw_core
gds write [file join $output sar_core.gds]
quit -noprompt
