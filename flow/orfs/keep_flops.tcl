# Map the flops to kit cells before synth, as flow/synth.ys does. Otherwise opt_merge folds
# HDR_WEAK_N into DISCHARGE (they hold the same value in every state) and drives one of the
# two ports through a buffer.
set dont_use {}
foreach cell $::env(DONT_USE_CELLS) {
  lappend dont_use -dont_use $cell
}

yosys proc
yosys opt_dff
yosys simplemap t:\$adff t:\$aldff t:\$dff
yosys dfflibmap -liberty [lindex $::env(LIB_FILES) 0] {*}$dont_use
