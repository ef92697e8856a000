# setup and hold of the inputs at the five corners, recorded in doc/notes/pin-timing.md
.PHONY: pin-timing

pin-timing: all
	signoff sim benches/pin_timing.toml pin_timing --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/studies/pin-timing
