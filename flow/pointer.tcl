set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set platform $::env(FLOW_HOME)/platforms/sky130hd
set library $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set out build/dac9_logic/flow

file mkdir $out
set_thread_count 2

read_lef $library/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $library/lef/sky130_fd_sc_hd.lef
read_liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog build/dac9_logic/dac9_pointer.v
link_design dac9_pointer

# eight rows of 164 sites, on the 0.46 um grid of the met2 tracks; a squarer die than
# the row of cells below keeps the pointer's own wires short
set die_width 80.96
set die_height 27.2
initialize_floorplan -site unithd \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list 2.76 2.72 [expr {$die_width - 2.76}] [expr {$die_height - 2.72}]]
source $platform/make_tracks.tcl

tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# supplies
add_global_connection -net VDDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

# straps sit midway between enable pins, VDDD and VSS in turn every 17.48 um
set pin_pitch [expr {$die_width / 8}]
set strap_width 0.48
set_voltage_domain -name Core -power VDDD -ground VSS
define_pdn_grid -name rows -voltage_domains Core -pins met2
add_pdn_stripe -grid rows -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid rows -layer met2 -width $strap_width -extend_to_boundary \
    -pitch [expr {4 * $pin_pitch}] -spacing [expr {2 * $pin_pitch - $strap_width}] \
    -offset [expr {$pin_pitch - 2.76}] -starts_with POWER
add_pdn_connect -grid rows -layers {met1 met2}
pdngen

# enables along the south edge in order, one in each eighth of the width
set pin_size {0.28 1.0}
for {set k 0} {$k < 8} {incr k} {
    place_pin -pin_name "en\[$k\]" -layer met2 -pin_size $pin_size \
        -location [list [expr {($k + 0.5) * $pin_pitch}] 0] -force_to_die_boundary
}

# clock in the middle of the north edge, on a track, and the code and reset around it
set clock_x [expr {0.23 + 0.46 * floor(($die_width / 2 - 0.23) / 0.46)}]
place_pin -pin_name clk -layer met2 -pin_size $pin_size -location [list $clock_x $die_height] -force_to_die_boundary
set north [list rst_n {c[0]} {c[1]} {c[2]} {c[3]}]
set_io_pin_constraint -pin_names $north -region top:*
# two tracks between pins, because the top level lands a via on the CLK and RST_N
# stubs whose met2 pad is wider than a pin
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -min_distance_in_tracks

global_placement -density 0.7
detailed_placement
check_placement -verbose
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -min_distance_in_tracks

# the same pin size on both edges
set block [ord::get_db_block]
foreach name $north {
    set box [[$block findBTerm $name] getBBox]
    set x [ord::dbu_to_microns [expr {([$box xMin] + [$box xMax]) / 2}]]
    place_pin -pin_name $name -layer met2 -pin_size $pin_size -location [list $x $die_height] -force_to_die_boundary
}

# no buffering, resizing or clock tree, so that the netlist stays the schematic's
set_routing_layers -signal met1-met3 -clock met1-met3
global_route -verbose
detailed_route -verbose 1 \
    -output_drc $out/route_drc.rpt
if {[detailed_route_num_drvs] > 0} {
    error "[detailed_route_num_drvs] routing violations left, see $out/route_drc.rpt"
}

# fill cells hold no devices, unlike the decaps that would be missing from the schematic
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement
check_power_grid -net VDDD
check_power_grid -net VSS

write_def $out/dac9_pointer.def
write_db $out/dac9_pointer.odb
write_verilog $out/dac9_pointer.v
