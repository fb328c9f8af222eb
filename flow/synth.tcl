yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
# the slow, cold and low-voltage Liberty, the nearest of the kit's to where the pointer runs (1.08 to 1.32 V)
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
set out build/dac9_logic

file mkdir $out

# the library's cell names, and the -dont_use options that leave only the given cells
set library_cells {}
set file [open $liberty]
foreach line [split [read $file] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
        lappend library_cells $name
    }
}
close $file
proc only {allowed} {
    global library_cells
    set options {}
    foreach name $library_cells {
        if {[lsearch -exact $allowed [string map {sky130_fd_sc_hd__ ""} $name]] < 0} {
            lappend options -dont_use $name
        }
    }
    return $options
}

read_liberty -lib $liberty
read_verilog rtl/dac9_pointer.v
synth -top dac9_pointer

# registers of drive 4: each bit drives eight select gates and the next value
dfflibmap -liberty $liberty {*}[only {dfrtp_4 dfstp_4}]

# the decode and the next value, a stage a module and one cell a function: the inverters and
# products of the code, the thermometer and the steps, the AND-OR-invert pairs, and the NAND
# that gives an enable or a next bit; ABC needs an inverter, a buffer and a 2-input gate in
# each library, and uses them only where a stage's function needs them
abc -liberty $liberty {*}[only {inv_2 buf_2 nand2_1 nand3_1 o21ai_1}] dac9_pointer_code
abc -liberty $liberty {*}[only {inv_2 buf_2 nand2_2 nand3_2}] dac9_pointer_level
abc -liberty $liberty {*}[only {inv_1 buf_1 nand2_1 nand3_1 nand4_1}] dac9_pointer_step_n
abc -liberty $liberty {*}[only {inv_2 buf_2 nand2_2}] dac9_pointer_step
abc -liberty $liberty {*}[only {inv_2 buf_2 nand2_2 a22oi_2 a21oi_2}] dac9_pointer_select
abc -liberty $liberty {*}[only {inv_1 buf_1 nand2_1 a22oi_1}] dac9_pointer_turn
abc -liberty $liberty {*}[only {inv_2 buf_2 nand2_2 nand4_2}] dac9_pointer_enable

# anything left at the top, without the low-power-flow cells
abc -liberty $liberty -dont_use *lpflow* dac9_pointer

# then the netlist is made flat
setattr -mod -unset keep_hierarchy
flatten -noscopeinfo
opt_clean -purge
check -assert

write_verilog -noattr $out/dac9_pointer.v
tee -q -o $out/stat.txt stat -liberty $liberty

set report [open $out/stat.txt]
puts [read $report]
close $report
