yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/dac9_logic

# no low-power-flow cells (isolation buffers and the like) in ordinary logic
file mkdir $out

read_liberty -lib $liberty
read_verilog rtl/dac9_pointer.v
synth -top dac9_pointer -flatten

# registers of drive 2, because the three of them drive the decode and their own next value
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *__dfrtp_1
abc -liberty $liberty -dont_use *lpflow*

# the last stage and the register's next value keep their own hierarchy through abc,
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
