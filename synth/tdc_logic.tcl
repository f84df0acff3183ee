# ------------------------------------------------------------------------------
# tdc_logic.tcl  logic synthesis onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------
yosys -import

# ==============================================================================
# paths
# ==============================================================================
set root      [file normalize [file join [file dirname [info script]] ..]]
set pdk       [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit       $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set liberty   $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set out       $root/build/logic
set sources   {tdc_logic pd_sync clock_gate coarse_decode fine_count combiner}

file mkdir $out

# ==============================================================================
# synthesis
# ==============================================================================
read_liberty -lib $liberty
# read_slang puts bus ports ahead of single ones, so the SPICE pin order would
# change. The built-in reader keeps the declared order.
read_verilog -sv -D SYNTHESIS {*}[lmap name $sources {file join $root rtl $name.sv}]
hierarchy -check -top tdc_logic
synth -top tdc_logic -flatten

# The lpflow cells are for multiple power domains and the probe cells carry
# metal shapes, so both are left out as in the flow platform
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt -purge
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge
check -assert
tee -o $out/tdc_logic_stat.txt stat -liberty $liberty
write_verilog -noattr $out/tdc_logic_cells.v

# ==============================================================================
# supply pins
# ==============================================================================
# Liberty cells carry no supply pins, so every cell is given a blackbox with the
# pin order of the kit's SPICE and its VPWR, VPB, VGND and VNB are tied here.
set stubs [open $out/sky130_fd_sc_hd_pins.v w]
set spice [open $kit_spice r]
set text  [regsub -all {\n\+} [read $spice] " "]
close $spice
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        puts $stubs "module $cell ([join $pins {, }]);"
        foreach pin $pins { puts $stubs "  inout $pin;" }
        puts $stubs "endmodule"
    }
}
close $stubs
read_verilog -lib -overwrite $out/sky130_fd_sc_hd_pins.v

yosys cd tdc_logic
add -input vddd 1
add -input vss 1
yosys rename -enumerate -pattern cell% t:sky130_fd_sc_hd__*
select -write $out/tdc_logic_cells.txt t:sky130_fd_sc_hd__*
set listing [open $out/tdc_logic_cells.txt r]
foreach entry [split [string trim [read $listing]] "\n"] {
    set instance [lindex [split $entry /] end]
    connect -port $instance VPWR vddd
    connect -port $instance VPB  vddd
    connect -port $instance VGND vss
    connect -port $instance VNB  vss
}
close $listing

# ==============================================================================
# SPICE netlist
# ==============================================================================
# Bus bits become single ports named c0, f31, dout7, and ref_clk is the pin ref
splitnets -ports
yosys rename ref_clk ref
foreach {bus width} {c 13 f 32 dout 8} {
    for {set bit 0} {$bit < $width} {incr bit} {
        yosys rename "$bus\[$bit\]" $bus$bit
    }
}
yosys cd ..
opt_clean -purge
setattr -mod -unset top tdc_logic
write_spice -pos vddd -neg vss $out/tdc_logic_cells.spice

# pin order check
set pins {ref pd rst_n}
foreach {bus width} {c 13 f 32 dout 8} {
    for {set bit 0} {$bit < $width} {incr bit} { lappend pins $bus$bit }
}
lappend pins valid ovr unr sleep vddd vss
set netlist [open $out/tdc_logic_cells.spice r]
regexp -line {^\.SUBCKT tdc_logic (.*)$} [read $netlist] -> written
close $netlist
if {$written ne [join $pins " "]} {
    error "tdc_logic_cells.spice pins are out of order: $written"
}
