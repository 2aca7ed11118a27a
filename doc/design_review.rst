Design review
=============

Before any design work, the plan of gimux (gimux architecture) had a review of its own (Design review of the architecture), and the first table follows that document. Each row gives the case that failed, how much it costs, the change made to the plan and the test or run meant to cover it. So far two cells are built, ``gimux_tap`` and ``gimux_mux2_1``. ``signoff run signoff/gimux.toml`` checks their DRC, abutment, LVS, extraction, LEF and the LVS fault. ``make check`` prints the time and run count of each stage. Every other test below is planned and not built yet, and each has a row in ``signoff/pending`` under ``plan:test:``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - R1
     - A spread taken over all ring stages measures the inverter and the stages next to it, not the mux. A planted long wire even made the ring look more even.
     - breaks a requirement
     - Spreads are taken for each edge over interior stages only. Limits are 2% for delay and 1% for wire capacitance, and the router fault is planted on an interior stage.
     - Spread rows of the ring bench of ``ring_mux2_1`` and the router fault. Not built yet.
   * - R2
     - The MCML select pair sits in triode at the data levels. Sizing it with the saturation form misplaces the tail node, passes a tail margin of about 23 mV at the slow corner and leaves the select path a gain of 0.81.
     - costs much rework
     - The select level uses the triode form (equation 5.7). Every input path, select included, has a gain of at least 1, and the sized schematic is simulated at every corner before layout.
     - Sizing test against an ngspice operating point, and the gain bench on every input path. Not built yet.
   * - R3
     - A five-stage MCML ring with a stage gain of 1.06 does not start, because it needs more than sec(pi/N), which is 1.24 for N = 5.
     - blocks the VCO
     - The ring path is sized to at least 1.1 sec(pi/N) at the slow corner over the whole control range. A start-up bench begins balanced and fails if the amplitude has not grown within a fixed count of periods.
     - VCO start-up bench at every corner. Not built yet.
   * - R4
     - Tail current barely tunes the VCO, because with ``rppd`` loads the stage delay stays near 0.69 R C. At low current the ring stops.
     - costs much rework
     - The VCO follows figure 4.9 of the thesis. A differential control voltage on each select pair interpolates between two taps, and the bias current sets the swing only.
     - Tuning bench over a fixed list of control voltages, each also passing start-up. Not built yet.
   * - R5
     - Typical resistors at the slow corner hide the MCML worst case. Low ``rppd`` resistance lowers gain (1.33 to 1.13) and swing (0.283 V to 0.234 V).
     - breaks a requirement
     - The slow corner takes res bcs and the fast corner res wcs in the locked limits. Sizing, the swing pass mark and eta use them.
     - Every MCML spec row at the slow corner. Not built yet.
   * - R6
     - A two-site CMOS cell has no room for a gate once pSD.j and pSD.i are met at both edges, and a ``gimux_fill_1`` with two side implants breaks pSD.b.
     - costs much rework
     - The template keeps gates 0.45 um from each vertical edge, so the narrowest CMOS cell is three sites. ``gimux_fill_1`` draws its pSD solid. As built, pSD.a makes the keep-out 0.455 um (Row template, Device windows).
     - DRC of every cell and of abutment, run by ``signoff run signoff/gimux.toml``.
   * - R7
     - Characterising every arc, side state and grid point at three corners needs about 28,800 transients and pushes CI past 60 minutes on two cores.
     - blocks the mission
     - Side states are searched at the grid extremes and only the slowest is swept. Both edges share one transient, windows are sized, and ring figures run only inside ``signoff``.
     - Per-stage times and counts in the CI log, printed by ``make check``. The wall time of ``.ci/run`` on two cores is given when each issue is closed. No characterisation runs yet, so the 60 minute budget has not been tested.
   * - R8
     - Ring figures were simulated twice, in the build and again by ``signoff``, and a noise sample time of 1 ps made each window costly.
     - costs rework
     - Ring and noise figures come only from the ``signoff`` benches. Noise runs use a 10 ps sample time, a 5 ps maximum step, fixed period counts and the typical corner only.
     - CI log. Not built yet.
   * - R9
     - ``trnoise`` ignores its seed, so a jitter figure from it changes from run to run.
     - costs rework
     - Jitter uses seeded ``trrandom`` sources. One unseeded ``trnoise`` run of the VCO must agree within three times the interval 1/sqrt(2M).
     - Jitter bench and its ``trnoise`` cross-check. Not built yet.
   * - R10
     - A ``.noise`` run on a ring has no usable operating point, and a converged one would be the metastable state.
     - breaks a requirement
     - Each noise amplitude is calibrated on one stage outside the loop with its input held and checked against kT/C on an RC node. Ring transients start from an ``.ic``.
     - Noise calibration test. Not built yet.
   * - R11
     - MCML outputs never cross half the supply, and ``signoff`` asks only a direction of a block's level pins.
     - breaks a requirement
     - MCML delays and slews are measured at each pin's own mid-swing, in a Liberty of their own at each corner, with a one-stage bench and the ring sum as second opinion.
     - MCML delay bench against the MCML Liberty tables. Not built yet.

Cases of issue 4
----------------

These cases come from a second reading of the plan (issue 4, Cases from a second review of the plan). None of the parts they concern is built, so no simulation was run. The numbers below were worked out by hand for this table, and each case has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 14 56

   * - case
     - title
     - status
     - what was done
   * - 1
     - No structure switches a mux by its select
     - not built yet, listed
     - Nothing to simulate yet: no ring and no ``delays`` bench exist. The rule is written in the pending row ``plan:issue4:case1``: a CMOS ring and an MCML ring with the select in the loop (A0 high, A1 low, S driven by the previous output, an odd stage count), and the select arcs in the ``delays`` bench.
   * - 2
     - The VCO latches over part of its control range
     - not built yet, listed
     - Computed a cos36 + b cos72 = 0.42 for a = 0 and b = 1.36, which confirms the issue, and b - a = 1.36 is above 1, so the loop latches. With the second tap off (a = 1.36) the sum is 1.10. The rule for the VCO is written in the pending row ``plan:issue4:case2``: choose the tap and the control range before sizing, hold a cos36 + b cos72 >= 1.1 and b - a < 1 across that range, and put both ends of the range in the tuning list.
   * - 3
     - The swing row passes at half swing
     - not built yet, listed
     - Checked the hand case. With VGS - Vth = 0.20 V and I R = 0.24 V the bound is sqrt(2) x 0.20 = 0.283 V. Using 2 I R gives 1.70 and passes, while I R gives 0.85 and fails. The definition for the MCML bench, written in the pending row ``plan:issue4:case3``: swing_ratio is the smaller one-sided differential peak abs(Y - Y_N) over the bound, with VGS - Vth taken at balance; ``levels`` uses the same definition, and this hand-worked case becomes its test.
   * - 4
     - No MCML library covers the slowest delay
     - not built yet, listed
     - Computed 1.1/0.9 = 1.22, so the slow library can be about 20% optimistic for a die with high resistance. The locked corners stay. The pending row ``plan:issue4:case4`` asks for an extra MCML library at ss, 1.08 V, 125 C, res wcs as the longest-delay library, and for the tail margin to be checked there during sizing.
