Mismatch spread at the typical corner
=====================================

Without mismatch, the I/Q phase error, the gain mismatch and the baseband offset of the
downconverter are all close to zero at tt, so their size in silicon is set by device mismatch. The
locked rows in ``signoff/downconverter.toml`` run 8 mismatch samples at each corner. That shows
whether a corner fails but says little about the spread, so we run 50 samples at the typical corner
as well and look at the mean, the sigma and how far the tail sits from each limit.

What is sampled
---------------

``sweeps/montecarlo.toml`` runs the chain bench (``benches/chain.sp`` with its post step) and the
trim bench (``benches/trim.sp``) at tt alone (tt models, 1.8 V, 27 C, typical passives). Each row
asks for samples 1 to 50, which signoff draws from the kit's mismatch models with fixed seeds, so
a rerun gives the same figures. No nominal run is made. Every sample run of a bench serves all the
rows of that bench, which makes 50 chain runs and 50 trim runs. The netlist is the schematic (kit
transistors with estimated wire loads).

The configuration is kept outside ``signoff/`` because ``make check`` runs every configuration
there and this one costs several CPU-hours (one chain run takes about 2.4 CPU-minutes and one trim
run about 4.5, see the README). It does not include the locked limits file, but its limits are
those of the locked rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - phase_error
     - chain.phase_error_deg
     - at most 2.5 deg
   * - gain_mismatch
     - chain.gain_mismatch_db
     - at most 0.3 dB
   * - conversion_gain
     - chain.gain_db
     - at least 18 dB
   * - image_rejection
     - chain.image_rejection_db
     - at least 30 dB
   * - offset_trimmed
     - trim.offset_mv
     - at most 20 mV
   * - offset_untrimmed
     - trim.offset_untrimmed_mv
     - none (printed)

Running it
----------

``make montecarlo`` builds the trim logic (``make rtl``), runs
``signoff run sweeps/montecarlo.toml --out build/montecarlo`` under bash's ``time``, and then runs
``python3 -m measure.montecarlo build/montecarlo build/montecarlo.time``, which reads
``build/montecarlo/spec/values.csv`` and the limits from the configuration and replaces everything
between the two marker comments in this file. The time file is kept outside the run folder, because
signoff empties that folder when it starts. The table is written even when signoff fails, because a
sample beyond a limit is what we want to see in it, and the target then exits non-zero.

Reading the table
-----------------

Sigma is the sample standard deviation (over n - 1). The worst sample is the one nearest to the
limit or furthest beyond it, and for the untrimmed offset, which has no limit, the largest value.
The 3-sigma figure is taken on the side of the limit, mean + 3 sigma for a maximum and mean -
3 sigma for a minimum, and the verdict gives both the worst sample and the 3-sigma figure against
the limit.

Note that the phase error, the gain mismatch and both offsets are magnitudes (each offset is the
larger of the I and Q channels), so their distributions are folded at zero and not normal. For
these rows the 3-sigma figure is a guide to the margin, not a yield estimate.

A row with fewer samples than it asks for, for example because some runs gave no value, is marked
FAIL in the table and the command exits non-zero. signoff 1.6c leaves every value of such a row
out of ``values.csv``, so the row then shows no values at all.

Results
-------

.. montecarlo table: start

No run has been tabulated yet.

.. montecarlo table: end

Findings
--------

This section is written from the table above once the 50-sample run has been made.
