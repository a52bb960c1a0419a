.. ==========================================================================
.. design_failures.rst  design failures met during the first cut
.. ==========================================================================

================================
trilna design failures and fixes
================================

Each entry gives what failed, the run that showed it, its cause and its fix.

1. gm cells at half current
===========================

The first chain with the transistor bias cell gave 10.7 dB of minimum wideband gain at typ, 5 dB less than with bench current sources (sp bench, schematic). The gm stage mirrors its cells 20:1 from a 200 uA reference, but the bias cell's switched outputs ib_main, ib_low and ib_high gave 100 uA each, so every gm cell ran at 2 mA. Each switched output now has ten 20 uA units.

2. Load pole at the gm stage output
===================================

With two Nx 10 devices each for Qcas and the emitter follower, the wideband gain fell from 23 dB at 26 GHz to 15 dB at 30 GHz at typ, and the minimum was 9.7 dB at slow_hot (sp bench, schematic, bias cell on transistors and the self-test blocks as stand-ins). The 90 ohm load against about 70 fF of collector and base-collector capacitance puts a pole near 25 GHz. Qcas and the follower are now one Nx 10 device each, which gave 3 dB more at 30 GHz.
