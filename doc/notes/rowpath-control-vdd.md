# Supply parameter in a control block

The first header testbench gave no wake-up time or droop, because its .control block compared waveforms against `{vdd}`. The brace substitution applies to netlist lines only, so ngspice read `vdd` as a missing vector and every measurement that used it failed. The testbenches now save v(vdd), take its first point as a vector and compare against levels computed from it.
