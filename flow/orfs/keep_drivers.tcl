# The output drivers are sized for the macro's loads in rtl/wake_sequencer.sv. Without dont_touch the
# placer's remove_buffers takes them out and buffer_ports puts port buffers of its own size in their place.
set_dont_touch [get_cells {ready_driver sleep_driver weak_driver main_driver}]
set_dont_touch [get_nets {READY SLEEP HDR_WEAK_N HDR_MAIN_N}]
