yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
set netlist $::env(SEQUENCER_NETLIST)

# READ AND ELABORATE
read_slang $::env(SEQUENCER_RTL) --top sequencer
hierarchy -check -top sequencer
synth -top sequencer -flatten

# MAP TO KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Ports that are driven straight from another port would leave an assign in
# the netlist, so they get a buffer.
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# REPORT AND WRITE
tee -o $::env(SEQUENCER_STAT) stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
