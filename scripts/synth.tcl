# Sequencer synthesis to the kit's standard cells
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

# scan flops, delay cells and tristates stay out, so the netlist is plain D flops and gates
set excluded {sg13g2_sdf* sg13g2_dlygate* sg13g2_ebufn* sg13g2_einvn* sg13g2_*_16}
set dont_use {}
foreach cell $excluded { lappend dont_use -dont_use $cell }

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# One clock input cell takes the bench's 20 ns clock edge, so that the flops see its sharp output edge.
# The Liberty's cells are blackboxes, which a selection reaches only with "=".
yosys setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/CLK
yosys clkbufmap -buf sg13g2_buf_1 X:A

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys splitnets -ports
yosys opt_clean -purge

yosys check -assert
yosys tee -o $build/sequencer_synth.stat stat -liberty $liberty
yosys write_json $build/sequencer_synth.json
yosys write_verilog -noattr $build/sequencer_synth.v
