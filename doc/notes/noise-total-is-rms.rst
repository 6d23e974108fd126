Noise bench took the root of an rms total
=========================================

The noise bench printed ``sqrt(inoise_total)`` as the input-referred noise. In the ngspice of
this machine ``inoise_total`` is already an rms voltage, so the figures of the static form
(69 to 125 mV) and the first run on the dynamic form (45 mV at tt, 51 mV at slow_cold) were
the square roots of rms values. It was seen when the input-referred density of the dynamic
form (300 nV/√Hz at 1 MHz, 15 nV/√Hz at 2 GHz) could not integrate to more than about 13 mV:
integrating its square over the same points by hand gave 2.59 mV at slow_cold, against
2.56 mV for ``inoise_total``.

The bench now prints ``inoise_total`` itself, 2.06 mV at tt and 2.56 mV at slow_cold on the
schematic of 2026-12-25 (see "Offset of comparator 1", section Noise).
