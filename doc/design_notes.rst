Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was kept. Figures are from schematic runs at the corner named.

Switch arms
-----------

Uneven off voltage along the stack
   The device at the RF end took about 51% of the off swing, so its
   gate-drain voltage reached 2.20 V with VNEG at -1.75 V into 3:1. The
   estimated p-well to deep n-well capacitance loads the inner nodes of the
   stack. Tapering the widths 2 : 1.4 : 1 only reached 2.09 V. MIM
   capacitors across the two devices at the RF end of each stack (1.5 and 0.7
   times one device's off capacitance) bring it to 2.05 V, against a floor of
   2.0 V by hand for three devices.

Termination stack too resistive
   At W = 640 um the term stack was 3.07 ohm and rose 53% at 1.62 V and
   85 C. It is now 960 um wide (2.05 ohm at tt), which keeps the trimmed value
   inside 46 to 54 ohm at that point.

Trim bank range too narrow
   The first bank (55.5 ohm fixed branch, 2135 ohm unit cell) trimmed the ff
   corner to code 0 with 0.4 ohm of margin. The simulated res_generic_po
   corners are +15.5% and -12.9%, wider than assumed. A 56.6 ohm fixed branch
   and 2050 ohm unit cells leave one spare code at each end (code 14 at ss,
   code 1 at ff).

Stress bench printed 0 V
   ngspice read ``<`` inside a ``let`` as a redirection. The comparisons use
   ``lt`` and ``gt``.

Bias check read small-signal values
   The gate-line check of rf_small ran after the AC analysis and read its
   small-signal vectors. It now runs after ``op`` and before ``ac``.
