Design notes
============

Each entry records a design failure met while building Comtaf: what failed, its cause and its fix.

Tail DAC range missed the hot corners
-------------------------------------

The first tail DAC (fixed part 400 uA, 25 uA steps) left ff_hot needing a code below 0: the top transition
was already 180 mV at code 0 (core DC run, ``build/dev`` exploration deck, ff_hot). The plan's current ratios
(1.54 x and 0.59 x of tt) came from hand estimates, and with the lvt pair and these loads the spread is
narrower but shifted down. The range now comes from DC runs at tt, ss_cold, ff_hot and the crossings ff_cold
and ss_hot: 200 uA plus 31 steps of 30 uA, which leaves the hot corners near code 3 and ff_cold near code 23.

Tail starved at ss_cold with a standard-VT pair
-----------------------------------------------

With an nfet_01v8 pair at vcm = 1.15 V the tail node sat at 0.14 V at ss_cold with 700 uA (core DC run), far
below what a mirror at the top tail code needs. The pair is now nfet_01v8_lvt, which puts the tail at 0.28 V
at ss_cold with the top code and leaves the bit-4 source 0.14 V above its Vdsat (``make review-r5``). The
lvt's larger VT mismatch only moves the offset, which is trimmed.

Offset search residual is not centred
-------------------------------------

The offset DAC carries one fixed unit into dp so that the search's residual lies within half a step of zero.
The linearity bench at tt still ends near +1 mV, a full step (12 mismatch samples from 0.14 to 0.98 mV). The
bit-4 unit group carries more than sixteen units' current because its switch runs at another Vds, so the
15-to-16 step is larger than the others. This is inside the offset limit and is left for the DAC's layout
pass, where the unit switches will be matched.
