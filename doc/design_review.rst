Design review
=============

The plan was reviewed twice before circuit work, by reviewers who saw only the
requirements and the plan. The first round's twelve findings (DR1 to DR12) are tracked in
the review table, ``docs/review.md``, each with the test or run that shows its fix. The
second round found the four cases below by reading the plan; none was simulated by the
reviewers. We checked each against the design as built and kept the ones that held.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The lock window of +/-0.25 Tc is 2.3 sigma of the budgeted 8.7 ps rms at tt and
       1.6 sigma at fast (Tc = 55 ps), so 16 good cycles in a row come with a chance of
       about 70 % and 14 %. LOCK comes late or drops, and CLK_EN waits for it at wake.
       Noiseless runs hide it.
     - high
     - Not built yet. The lock detector must judge the mean of the phase error over 16
       cycles against +/-0.25 Tc, and declare loss of lock on its own, wider limit. The
       relock and lock-hold cases of the model run with the budgeted jitter.
     - Pending (lock detector and relock row); the loop bench's own lock judgement uses
       noiseless runs and says so.
   * - R2
     - A few percent of mismatch between the REFF and DIVF slope buffers shifts all 16
       thresholds together; the span and mean-step rows are differences and cannot see it.
     - high
     - Held: in the fine-TDC bench's mismatch run, samples 1 and 2 at every corner are
       centred about +23 ps (0.3 Tc) from REFF and DIVF arriving together, and their lowest
       threshold reaches only -0.23 to -0.43 Tc; the other six samples reach -0.68 to
       -0.89 Tc. The loop bench measures its look-up from the middle of bin 5 in its own
       deck, so the decode follows a shift. A calibrated REFF-to-DIVF delay trim is the
       fix; not built yet.
     - Project rows ``fine_cover_low`` and ``fine_cover_high`` (every corner, 8 samples),
       pending until the trim is in.
   * - R3
     - The error formula added the current coarse bin to a residue measured from the tap
       of the previous cycle's bin, so a bin crossing gave the wrong sign.
     - high
     - Fixed: the decode forms e = (s - 5) Tc + r with s, the bin that SEL held during the
       measurement, and uses the coarse code alone when the fine word saturates or the
       coarse bin lies more than one bin from s.
     - ``tests/test_rtl_decode.py`` and ``tests/test_tdc.py``: crossings 6 to 5, 5 to 6,
       4 to 5 and 5 to 4, each measured from the old bin.
   * - R4
     - DIV leaves a DCO-clocked flop and lock holds it 4.5 Tc after REF, so REF has a
       fixed phase against the DCO edges that retime it for the counter; a 16-cycle sum can
       read 16 N +/- 1 while the phase is locked, and LOCK is refused.
     - medium
     - Not built yet. The lock detector must accept 16 N +/- 1, since the phase check
       already excludes a real slip; its logic bench gets a case with REF jittering across
       the retiming edge. The counter as built captures on the DCO's falling edge after
       two synchroniser flops, so the ambiguity is one DCO cycle as the case says.
     - Pending (lock detector).
