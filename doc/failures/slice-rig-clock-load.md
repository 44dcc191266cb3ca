# The slice rig clocked one slice with a driver sized for fifteen

The slice rig (one to three slices on the clock driver and bias cell) left the clock phases without the other slices' gates. Their edges were then several times faster than in the macro, and the extracted slice 7 decided about 20 mV lower on the rig than in the 15-slice fixture at tt (scratch runs with decisions at -40 to +20 mV, extracted slice).

Each absent slice now leaves its load on rst, rstb, hdr and hdrb behind: the devices gated by those phases, at the schematic's sizes, and the extracted wiring of those nets where the netlist has it. Slice 7 on the rig then decided between +5 and +10 mV at tt, as in the fixture. The pull-ups of absent slices were already kept for the bias node.
