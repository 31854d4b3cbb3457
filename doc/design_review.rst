Design review: cases held for the plan
======================================

Cases from the second review of the plan (found by reading the plan and the specification)
that held, in the project's own words, with what the project does about each. The first
review's findings, DR-1 to DR-12, and the runs that show them handled are in the review
table (docs/review.md).

1. DAC inter-symbol error is invisible to the SNDR row
------------------------------------------------------

A fixed charge error per rise-and-fall pair of D becomes a density error in proportion to
the number of transition pairs per clock, which falls from about 0.4 at mid-scale to about
0.23 at 2 or 6 uA. Over a -6 dBFS tone that is a second harmonic; at the first plan's
inter-symbol budget of 0.002 of full scale it sits near -55 dB, in band, while the density
and agreement rows (+-0.02) pass and the model, which has no such error, reports a good
SNDR.

What the project does:

* ``dac_char`` measures, on transistors at each corner, the charge into COA1's virtual
  ground of pulses of D 1, 2, 3, 5 and 8 clocks long against ideal NRZ pulses, each window
  holding the pulse's rise, fall and settling tail; ``isi_fc`` is the largest error in
  magnitude, a bound on the charge error of one rise plus one fall.
* The inter-symbol budget is cut to 0.0002 of full scale: 0.0002 x 8 uA x 195.3 ns over
  0.4 transition pairs per clock, |isi_fc| <= 0.78 fC. The project's own row ``isi`` in the
  sign-off configuration holds ``dac_char.isi_fc`` to it at every corner.
* Schematic figures (dac_char, 2026-12-23): -0.20 fC at slow, -0.80 fC at typical,
  -1.93 fC at fast, each from the 1-clock pulse (3 to 8-clock pulses stay within 0.41 fC),
  so the row misses at typical and fast and stands on the pending list with its figures;
  the DAC's short-pulse charge is to be fixed.
* Rule for the model (not built yet): it adds ``isi_fc`` of the same corner once per
  rise-and-fall pair of its bitstream into integrator 1 (the ``model`` entry of the
  pending list).

2. The decimator's number format
--------------------------------

With din read as -1/+1 about mid-scale in two's complement, an all-ones stream (input at or
above 8 uA) needs +2^21 after the sinc3 filter, one more than 22 bits hold, and wraps to
-2^21: full light would read as dark. The plan did not say which coding holds.

Rule for the decimator (not built yet): din counts as 0 or 1; data[21:0] is unsigned, from
0 (all zeros, no light) to 2^21 (all ones, 8 uA), with 4 uA at 2^20. 2^21 itself needs the
22nd bit, so the words run 0 to 2^21 inclusive in 22 bits unsigned. decimator_tb drives an
all-zeros and an all-ones stream besides the tone and checks 0 and 2^21. Until the
decimator is built the case stands on the pending list.
