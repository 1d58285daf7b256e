.include $ROOT/build/sequencer/sequencer_cells.spice
