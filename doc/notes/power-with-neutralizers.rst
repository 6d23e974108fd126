Power over budget with wide elements and neutralizers
=====================================================

With 0.6u/2u elements and 30 fF neutralizers the quantizer drew 3.80 mW at tt, over the
specification's 3.6 mW. Separate supplies in a ramp at tt gave 1.09 mW in the clock buffer,
2.55 mW in the 15 slices and 0.10 mW in the bias. Most of the clock power went into the
neutralizers, and most of the slice power into the element sources and bank drains, which
swing about 0.3 V each cycle with a capacitance that follows the element's gate area.

The elements went to 0.5u/2u, the replica bank to about 0.2 of the setref overdrive (two
saturated elements against six in triode), which lowers the level that the element sources
float to, the neutralizers to 18 fF, and the clock buffer's last stages to about two thirds.
The same screening run then drew 2.93 mW at tt.

The figures come from whole-quantizer development runs of 2026-12-25 on the schematic, whose
folders were not kept; the power of the design as it stands is in the README.
