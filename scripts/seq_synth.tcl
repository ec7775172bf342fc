yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set out_dir build/spice
file mkdir $out_dir

# SYNTHESIS
read_liberty -lib $liberty
read_slang rtl/seq.sv
synth -top seq -flatten

# The low-power isolation and probe cells are kept out because abc would use them as plain gates.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use

# CLOCK BUFFER
# One buffer gives every flop the same sharp edge. Fed straight from the 2 ns pin edge,
# flops that switch at different thresholds raced on the same-edge paths at ff_hot.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/CLK =sky130_fd_sc_hd__df*/CLK_N
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# write_spice turns a plain wire connection into a zero-volt source, so any that is left
# becomes a buffer cell.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
check -assert
tee -q -o $out_dir/seq_stat.txt stat -liberty $liberty

# KIT CELL DEFINITIONS
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [tee -q -s result.string stat]]]
set ports [dict create]
set cells_text ""
set keep 0
set handle [open $kit_spice r]
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins] && [lsearch -exact $used $name] >= 0} {
    dict set ports $name [regexp -all -inline {\S+} $pins]
    set keep 1
  }
  if {$keep} {
    append cells_text $line "\n"
    if {[regexp -nocase {^\.ends} $line]} {
      append cells_text "\n"
      set keep 0
    }
  }
}
close $handle
foreach name $used {
  if {![dict exists $ports $name]} {
    error "cell $name is missing from $kit_spice"
  }
}
set handle [open $out_dir/seq_cells.spice w]
puts -nonewline $handle $cells_text
close $handle

# POWER PINS
# The Liberty cells have no power pins and another pin order, so every used cell is
# redeclared in the order of its .subckt line before write_spice lists the connections.
set stubs ""
dict for {name pins} $ports {
  append stubs "(* blackbox *)\nmodule $name ([join $pins {, }]);\n  inout [join $pins {, }];\nendmodule\n"
}
set handle [open $out_dir/seq_stubs.v w]
puts -nonewline $handle $stubs
close $handle
read_verilog -lib -overwrite $out_dir/seq_stubs.v

yosys cd seq
add -input vddd 1
add -input vss 1
foreach cell [regexp -all -inline {\S+} [tee -q -s result.string select -list t:sky130_fd_sc_hd__*]] {
  set cell [lindex [split $cell /] end]
  connect -port $cell VPWR vddd
  connect -port $cell VPB vddd
  connect -port $cell VGND vss
  connect -port $cell VNB vss
}
yosys cd ..

# NETLIST
setattr -mod -unset top seq
write_spice -pos vddd -neg vss $out_dir/seq.spice
