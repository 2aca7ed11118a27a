MCML study
==========

``gimux_cml_mux2`` is a differential MOS current-mode 2:1 mux (Y = S ? A1 : A0) with ``rppd`` loads, two data pairs on a select pair and an NMOS tail mirrored from ``gimux_cml_bias``. Its inputs sit at the same levels as its outputs, so any output can drive any input, select included. The cells are sized before any layout with the method of *Design and Optimization of MOS Current-Mode Logic Circuits Using Mathematical Programming* (chapter 5): device currents are fitted to alpha-power forms, and an optimiser minimises the RC delay of the gate under DC constraints. This page gives the fit, the sizing and the figures of the sized schematics, then the same figures of the drawn cells after extraction. You redo the sizing with ``make mcml``.

Every figure below was made by one of these runs, on the committed schematics or on the netlists that ``signoff extract signoff/gimux_cml.toml`` writes from the drawn cells:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - run
     - what it makes
   * - ``make mcml-sizing``
     - the fit (``src/gimux/mcml/fit.toml``), and the sizing with its short list, its predictions and the short list's ngspice figures (``src/gimux/mcml/sizing.toml``)
   * - ``python -m gimux.mcml.sizing --simulate ...``
     - one sizing outside the short list, simulated and judged as the short list is
   * - ``signoff sim signoff/gimux_cml.toml cml_mux2 cml_bias --corner tt,ss,ff,ss_highres --schematic``
     - the benches ``cml_mux2`` and ``cml_bias`` on the schematics at the four corners
   * - ``make vco``
     - the VCO check on the schematics (``build/mcml/vco.txt``)
   * - ``signoff run signoff/gimux_cml.toml``
     - once the layouts exist, the same benches on the extracted netlists at the four corners
   * - ``make mcml-lib``
     - the MCML Liberty at the four corners and the table of data pin capacitance by select state, from the extracted netlists

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - device
     - nets (drain, gate, source)
     - size
     - role
   * - ``XR0``, ``XR1``
     - VDD to Y, VDD to Y_N
     - ``rppd`` 1 um by 8.01 um
     - matched loads
   * - ``MN0``, ``MN1``
     - Y_N A0 N0, Y A0_N N0
     - 8 um (two 4 um fingers) by 0.13 um
     - data pair of A0
   * - ``MN2``, ``MN3``
     - Y_N A1 N1, Y A1_N N1
     - 8 um by 0.13 um
     - data pair of A1
   * - ``MN4``, ``MN5``
     - N0 S_N T, N1 S T
     - 24 um (six fingers) by 0.13 um
     - select pair
   * - ``MN6``
     - T VBN VSS
     - 24 um (six fingers) by 1 um
     - tail, 160 uA

``gimux_cml_bias`` takes 53.333 uA into IB through a diode-connected device of two tail fingers (8 um by 1 um), so the mirror ratio is 3. A 5 um ``rppd`` filter and an 8 um by 2 um gate capacitor separate IB from the VBN pin. Both schematics are written by ``src/gimux/mcml/schematic.py`` from ``sizing.toml``.

Current and capacitance model
-----------------------------

``src/gimux/mcml/fit.py`` sweeps one ``sg13_lv_nmos`` in ngspice at each corner and fits the forms of section 5.2 by least squares on the relative current error. Each stack level is swept at its own source-bulk voltages, and the threshold is taken as linear in VSB.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - form
     - equation
     - used for
     - swept
   * - ``data``, ``data_clm``
     - 5.5, 5.6
     - data pairs, saturated, fingers of 2, 3 and 4 um
     - VSB 0.15 to 0.35 V, VDS 0.25 to 0.6 V
   * - ``select``
     - 5.7
     - select pair, triode
     - VSB 0.1 to 0.3 V, VDS 0.01 to 0.15 V
   * - ``tail``, ``tail_clm``
     - 5.8 (and 5.8 with the term of 5.6)
     - tail, L = 1, 1.5 and 2 um
     - VSB 0, VDS 0.2 to 0.5 V
   * - ``caps``
     - 5.1 to 5.3
     - the RC objective
     - operating points at 2, 4, 6 and 8 um, the drain junction again with the device off and its drain 0.2 V below the supply

Each table of ``fit.toml`` is named by its form and size (``data_clm_3000nm`` for 3 um data fingers, ``tail_1000nm`` for a 1 um tail). Every other point of each sweep is held out of the fit. The table gives the constants of the 4 um data fingers and the 2 um tail at tt and ss beside the thesis's 0.18 um constants, and the largest error on the points that the fit did not use. The other widths and lengths fit as well: the held-out error of ``data_clm`` is 10.3 to 12.1% at every width, and that of ``tail_clm`` 3.3 to 5.3% at every length.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 18 18 20

   * - form
     - constant
     - thesis, 0.18 um
     - tt
     - ss
     - held-out error, tt / ss / ff
   * - ``data``
     - k, alpha
     - 82e-6, 1.2
     - 9.16e-5, 2.59
     - 6.23e-5, 2.39
     - 24.7 / 24.1 / 24.8%
   * - ``data_clm``
     - k, alpha, lambda
     - 66.7e-6, 1.3, 0.36
     - 6.42e-5, 2.66, 1.06
     - 4.29e-5, 2.46, 1.11
     - 11.5 / 10.5 / 12.1%
   * - ``select``
     - k, a, lambda
     - 327e-6, 1.03, -2.3
     - 2.80e-4, -0.17, -2.31
     - 2.21e-4, -0.19, -2.11
     - 25.2 / 20.0 / 27.9%
   * - ``tail``
     - k, alpha
     - 82.5e-6, 1.4
     - 1.64e-4, 2.45
     - 7.67e-5, 2.53
     - 10.8 / 12.5 / 9.7%
   * - ``tail_clm``
     - k, alpha, lambda
     - none
     - 1.41e-4, 2.47, 0.51
     - 6.51e-5, 2.56, 0.55
     - 4.1 / 5.3 / 3.3%
   * - ``caps``
     - Cox (fF/um2), Cgso (fF/um)
     - none
     - 5.43, 0.644
     - 5.04, 0.620
     - 0.04 / 0.03 / 0.06%

The rms errors are 2 to 11%. Note three differences from the thesis. The fitted exponent is 2.4 to 2.75, not 1.2 to 1.4, and the fitted threshold sits about 0.11 V below the kit's own, because the sweeps start 50 mV above threshold where the alpha-power form bends. Without its VDS term (equation 5.5) the data form misses by up to a quarter, so the sizing uses equation 5.6. The kit's threshold falls as a finger widens (0.453, 0.447 and 0.442 V at zero VSB for 2, 3 and 4 um at tt), so each form holds for the finger width it was swept at, and the sizing searches only the fitted widths. Two 4 um fingers carry exactly twice the current of one, while a single 8 um finger carries 29 to 33% more than that, so every MCML device is drawn in fingers of a fitted width. At the output's bias the drain junction is 25 to 27% below its value at zero bias. The fit refuses a form whose largest error on the points used passes 40%, which a broken sweep would cause.

Sizing
------

``src/gimux/mcml/sizing.py`` solves the five node voltages of the mux from the fitted currents and predicts the delay 0.69 R C_L of section 5.3.3 at tt. The data level uses equation 5.6 and the select level equation 5.7. At select balance the select pair sits about 50 mV above the kit's threshold, where the triode form puts it at its own threshold and doubles its transconductance, so the data level's saturation form takes over above VDS = VGS - Vth.

C_L is every charge that one output takes over its swing, as a capacitance:

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - part
     - how it is modelled
     - at tt (fF)
   * - two fan-out A0 pins
     - a charge per width of data gate, Miller included, measured once at each corner on an 8 um reference pair in the chain of figure 5.10 (1.74 fF/um at tt)
     - 27.8
   * - gate-drain overlap of both data devices on the output
     - Cgdo W, twice for the switching pair's device, whose gate moves against the output
     - 15.5
   * - drain junctions of both data devices
     - the fitted junction at the output's bias, with the kit's diffusion of a schematic device
     - 2.7
   * - one end of the ``rppd`` load
     - read from ngspice at two lengths at each corner
     - 0.6

The search is a list of discrete choices: data fingers of 2, 3 and 4 um, one to six of them; one to six select fingers and 4 to 24 tail fingers of 4 um; and tails of 1, 1.5 and 2 um. For each choice the shortest load on the 10 nm grid whose gain and swing hold is found by bisection, because both grow with the load while the delay does too. The least tail count whose margin holds is found the same way, because the margin grows with the count. The mirror error is read from ngspice on the bare reference and tail devices, swept in drain voltage once for every tail count and length at each corner, at the tail nodes of the model. The shortest load of a data choice with the widest select and tail bounds every candidate of that choice from below, so the choices are searched in the order of that bound until no choice left can enter the short list. Of the sizes that give one data choice and tail length its least delay, the one of least gate area is kept.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - bound of the search
     - where
     - value in the model
   * - gain of the data and the select path
     - ss
     - at least 1.1 sec(pi/5) = 1.360, times 1.25
   * - swing over sqrt(2) (VGS - Vth) of the data pair at balance
     - every corner
     - at least 1.10
   * - tail margin with every input at mid-swing
     - ss_highres
     - at least 50 mV plus 15 mV
   * - mirror error, inputs held and balanced, by ngspice on the two devices
     - every corner
     - at most 9%

The twelve best candidates by the predicted delay, ties going to the smaller gate area, are simulated at all four corners with the ``cml_mux2`` and ``cml_bias`` benches on schematics written for each. The simulated figures must meet the bounds without the model's room: a gain of 1.360 at ss and of 1 elsewhere, a swing ratio of 1, eta of 0.4, a tail margin of 50 mV and a mirror error of 9% at every corner. Of the candidates that meet them all, the fastest at a fan-out of two at tt is kept, and any within 0.5% of it counts as equal, so the least gate area decides. The tail current is fixed at 160 uA, because the RC objective does not change when every width and the current scale together (section 5.5.1.1).

The short list of ``make mcml-sizing``, with its delays at tt and the worst figures over the corners:

====  ========  ========  ================  =========  ===============  ==============  ===========  ===========  ==========  ==============================  ================  ==================
Rank  Data      Select    Tail              Load (um)  Gate area (um2)  Predicted (ps)  FO2 tt (ps)  FO3 tt (ps)  Gain at ss  Tail margin at ss_highres (mV)  Mirror error (%)  Verdict
====  ========  ========  ================  =========  ===============  ==============  ===========  ===========  ==========  ==============================  ================  ==================
1     2 x 4 um  6 x 4 um  6 x 4 by 1 um     8.01       34.4             68.3            63.2         79.5         1.42        80.2                            8.5               chosen
2     2 x 4 um  5 x 4 um  10 x 4 by 1.5 um  8.01       69.4             68.3            63.0         79.3         1.44        78.5                            8.7               held
3     2 x 4 um  6 x 4 um  12 x 4 by 2 um    8.01       106.4            68.3            63.9         80.2         1.44        75.2                            7.8               held
4     3 x 3 um  5 x 4 um  6 x 4 by 1 um     7.66       33.9             74.6            64.7         81.2         1.41        80.7                            8.5               held
5     3 x 3 um  6 x 4 um  8 x 4 by 1.5 um   7.66       58.9             74.6            65.5         82.1         1.40        74.7                            7.6               held
6     3 x 3 um  5 x 4 um  12 x 4 by 2 um    7.66       105.9            74.6            65.4         81.9         1.42        75.8                            7.8               held
7     5 x 2 um  5 x 4 um  6 x 4 by 1 um     7.39       34.4             79.5            66.0         83.0         1.38        85.0                            8.5               held
8     5 x 2 um  6 x 4 um  12 x 4 by 2 um    7.39       107.4            79.5            67.2         84.2         1.39        86.8                            8.0               held
9     4 x 3 um  5 x 4 um  4 x 4 by 1 um     6.76       27.4             86.5            72.2         91.2         1.36        68.1                            6.5               missed ss.gain_min
10    4 x 3 um  5 x 4 um  6 x 4 by 1.5 um   6.76       47.4             86.5            72.3         91.4         1.37        65.0                            6.3               held
11    4 x 3 um  5 x 4 um  8 x 4 by 2 um     6.76       75.4             86.5            72.5         91.6         1.37        63.2                            6.1               held
12    6 x 2 um  6 x 4 um  4 x 4 by 1 um     6.83       28.5             87.4            71.8         90.5         1.35        70.9                            6.5               missed ss.gain_min
====  ========  ========  ================  =========  ===============  ==============  ===========  ===========  ==========  ==============================  ================  ==================

The first three candidates share their data pair and load, and the first two lie within 0.5% of each other, so the smaller tail is kept. The thesis solved the same kind of problem with MATLAB and then moved the sizes by up to 15% by hand to balance the outputs. Here no size is moved by hand, and the rounding to whole fingers is part of the search.

Faster data choices do not reach the short list, because the tail margin at ss_highres and the mirror error at ff pull apart. More tail fingers lower the tail's saturation voltage, but they also lower the reference's gate voltage while the tail's drain stays where the stack sets it, so channel-length modulation moves the mirrored current further. With one data finger of 3 um, no tail length and count meets both in the model. The sizing of the design review (one 3 um data finger, six select fingers, a tail of 24 fingers by 1 um and a load of 11.21 um) was simulated with ``python -m gimux.mcml.sizing --simulate 1 3 6 24 1 11.21``. It gives 56.6 ps at a fan-out of three at tt, a gain of 1.40 at ss and a tail margin of 52.0 mV at ss_highres, but its tail runs 13.6% above the mirrored current at ff, past the row's 10%. The chosen sizing gives 79.5 ps at a fan-out of three at tt, where the sizing it replaces gave 80.3 ps in the same chain. A bias cell that held its reference at the tail's own drain voltage would take away the channel-length error that stops the faster sizings. It has not been tried.

Predicted against simulated
---------------------------

The predictions of the model for the chosen sizing against the ``cml_mux2`` bench on its schematic, both from ``make mcml-sizing``, as the thesis's table 5.1 gives its minimum-delay gates. The simulated delay is the mean of both edges between zero crossings of the differential input and output of the mux in the chain of figure 5.10: a pwl pair drives a like gate, that gate drives the driver, the driver drives the mux, and the mux drives two (or three) like gates on their selected A0 pair, each of which drives one more. The power is the supply times the tail current of one mux, and the PDP is that power times the delay at a fan-out of two.

==========  ==================  ==================  ======  ==================  ==========  ========
Corner      Predicted FO2 (ps)  Simulated FO2 (ps)  Error   Simulated FO3 (ps)  Power (uW)  PDP (fJ)
==========  ==================  ==================  ======  ==================  ==========  ========
tt          68.3                63.2                +8.0%   79.5                193.4       12.23
ss          61.3                62.1                -1.3%   77.9                167.6       10.41
ff          76.5                68.1                +12.3%  85.8                223.7       15.23
ss_highres  73.9                69.0                +7.2%   86.6                165.9       11.44
==========  ==================  ==================  ======  ==================  ==========  ========

The prediction is within 8% at tt, ss and ss_highres and 12.3% long at ff, where the plan allows 10% (``test:mcml:predicted_delay_ff`` in ``signoff/pending``). The thesis's error was 16% at most and 8.3% on average. Over the short list the model runs from 8% to 22% long, longer for the wider data pairs, and on the review's 3 um sizing above it is 16% short at tt (38.5 against 45.7 ps), so the fan-out charge per width, measured on 8 um of gate, does not scale exactly with the width. The order of the corners is right: ss is the fastest because its ``rppd`` is low, and ff and ss_highres the slowest because theirs is high. The model's data gain runs 9 to 20% above ngspice (2.09 against 1.81 at tt, 1.70 against 1.42 at ss).

Figures at every corner
-----------------------

From ``signoff sim signoff/gimux_cml.toml cml_mux2 cml_bias --corner tt,ss,ff,ss_highres --schematic``, which ``signoff run`` also gave on the schematics before the layouts existed. The swing is the smaller one-sided peak of Y - Y_N of the mux at a fan-out of two in the delay chain, on the settled levels before each input edge, because each edge kicks the output about 5% past I R through the data pair's gate-drain capacitance.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss
     - ff
     - ss_highres
   * - swing (mV)
     - 344.9
     - 273.5
     - 401.8
     - 362.0
   * - bound sqrt(2) (VGS - Vth) (mV)
     - 117.3
     - 97.7
     - 143.3
     - 101.9
   * - swing ratio (at least 1)
     - 2.94
     - 2.80
     - 2.80
     - 3.55
   * - eta (at least 0.4)
     - 0.499
     - 0.477
     - 0.499
     - 0.496
   * - gain of A0 and A1
     - 1.81
     - 1.42
     - 2.20
     - 1.73
   * - gain of S
     - 2.45
     - 1.70
     - 3.15
     - 2.26
   * - least gain (at least 1)
     - 1.81
     - 1.42
     - 2.20
     - 1.73
   * - tail margin (at least 50 mV)
     - 259.8
     - 107.5
     - 398.1
     - 80.2
   * - mirror error (at most 10%)
     - 2.5
     - 3.0
     - 8.5
     - 4.0
   * - off current of a held pair (nA)
     - 234
     - 1663
     - 18
     - 415
   * - A0 capacitance, selected (fF)
     - 13.4
     - 12.2
     - 14.7
     - 13.0
   * - A0 capacitance, unselected (fF)
     - 8.2
     - 7.8
     - 8.9
     - 7.8
   * - A0 capacitance, switching as a load in the chain (fF)
     - 13.9
     - 13.4
     - 14.4
     - 13.3
   * - delay at a fan-out of two (ps)
     - 63.2
     - 62.1
     - 68.1
     - 69.0
   * - delay at a fan-out of three (ps)
     - 79.5
     - 77.9
     - 85.8
     - 86.6
   * - static power of one mux (uW)
     - 193.4
     - 167.6
     - 223.7
     - 166.0

Every row holds at every corner with the least gain at ss, 1.42 against the sizing's bound of 1.36, the least tail margin at ss_highres and the largest mirror error at ff. ``tests/test_mcml.py`` checks the figures that ``signoff`` takes as printed against a second opinion at tt: the bound by hand from the printed VGS and Vth, the swing against the tail current times the load (within 5%), the gain against two DC points, the mirror error against the two bare devices, the A0 capacitance against W L Cox plus overlap, and the delay at a fan-out of two against a chain that the test writes itself and that ngspice measures (within 3%). ``tests/test_mcml_sizing.py`` runs ``signoff sim signoff/gimux_cml.toml cml_bias --corner ff --schematic`` and holds its mirror error to the one that the sizing recorded. The data pins load 1.5 to 1.7 times more with their pair selected, which a ring sum must take into account.

Drawn cells
-----------

Both cells are blocks (LEF ``CLASS BLOCK``) drawn by ``src/gimux/cells/cml_mux2.py`` and ``src/gimux/cells/cml_bias.py`` from ``sizing.toml``, so no size is typed twice. ``gimux_cml_mux2`` is 14.4 um by 25.2 um (30 sites, five rows, 362.88 um2) and ``gimux_cml_bias`` 8.64 um by 15.12 um (18 sites, three rows, 130.64 um2). Each has VSS on its bottom edge, VDD on its top edge and a closed ``ptap1`` ring around its devices.

The mux is its own mirror image about its middle, with Y and Y_N, A0 and A1_N, A1 and A0_N, S and S_N and N0 and N1 exchanged, so both outputs see the same wiring. The A0 pair is on the left and the A1 pair on the right, each in one row of fingers with its halves mirrored about the pair's axis (N0, dummy, N0, A0, Y_N, A0, N0, A0_N, Y, A0_N, N0, dummy, N0). The select pair lies below them with S_N on the left, and the tail at the bottom, each with a dummy at both ends. The two ``rppd`` loads stand side by side between the data pairs. The dummies of the data and select pairs have gate, source and drain on the pair's source net, because LVS keeps a dummy whose gate is on VSS while its diffusions are on another net. Every signal pin meets the top edge of the mux, each true pin beside its complement on adjacent Metal2 tracks, while the two nets of a pair run 1.44 um apart inside the cell and close up only in the pin's last micron, which keeps the coupling of Y to Y_N to 1.15 fF.

Figures after extraction
------------------------

From ``signoff run signoff/gimux_cml.toml`` on the extracted netlists, with the schematic's figures of the previous table beside them. The extraction holds capacitance only, so the operating point is the schematic's, and the gain, tail margin and mirror error do not move. The swing moves by under 1% at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
     - ss_highres schematic
     - ss_highres extracted
   * - swing (mV)
     - 344.9
     - 343.5
     - 273.5
     - 271.2
     - 401.8
     - 401.5
     - 362.0
     - 358.6
   * - swing ratio (at least 1)
     - 2.94
     - 2.93
     - 2.80
     - 2.78
     - 2.80
     - 2.80
     - 3.55
     - 3.52
   * - eta (at least 0.4)
     - 0.499
     - 0.498
     - 0.477
     - 0.475
     - 0.499
     - 0.499
     - 0.496
     - 0.494
   * - least gain (at least 1)
     - 1.81
     - 1.81
     - 1.42
     - 1.42
     - 2.20
     - 2.20
     - 1.73
     - 1.73
   * - tail margin (at least 50 mV)
     - 259.8
     - 259.8
     - 107.5
     - 107.5
     - 398.1
     - 398.1
     - 80.2
     - 80.2
   * - mirror error (at most 10%)
     - 2.5
     - 2.5
     - 3.0
     - 3.0
     - 8.5
     - 8.5
     - 4.0
     - 4.0
   * - A0 capacitance, selected (fF)
     - 13.4
     - 14.3
     - 12.2
     - 13.4
     - 14.7
     - 15.4
     - 13.0
     - 14.2
   * - A0 capacitance, unselected (fF)
     - 8.2
     - 9.8
     - 7.8
     - 9.4
     - 8.9
     - 10.2
     - 7.8
     - 9.5
   * - A0 capacitance, switching as a load in the chain (fF)
     - 13.9
     - 14.8
     - 13.4
     - 14.6
     - 14.4
     - 15.2
     - 13.3
     - 14.5
   * - delay at a fan-out of two (ps)
     - 63.2
     - 75.2
     - 62.1
     - 74.4
     - 68.1
     - 80.4
     - 69.0
     - 83.1
   * - delay at a fan-out of three (ps)
     - 79.5
     - 92.6
     - 77.9
     - 91.5
     - 85.8
     - 99.2
     - 86.6
     - 102.3

The extracted mux is 16 to 18% slower than its schematic at a fan-out of three. The extracted netlist adds 4.9 fF of wiring to Y (1.15 fF of it to Y_N, which the differential edge takes twice) and raises each load's switching A0 charge from 13.9 fF to 14.8 fF at tt. That is about 8 fF more on an output node that the model puts at 46.5 fF, or 17% more R C, which accounts for nearly all of the difference.

Predicted against extracted
---------------------------

The predictions of the model against the ``cml_mux2`` bench on the extracted netlists, as the thesis's tables 5.1 and 5.2 compare its sized gates with their simulation. The PDP is the power times the delay at a fan-out of two.

==========  ==================  ==================  ======  ==================  ==================  ======  ==========  ========
Corner      Predicted FO2 (ps)  Extracted FO2 (ps)  Error   Predicted FO3 (ps)  Extracted FO3 (ps)  Error   Power (uW)  PDP (fJ)
==========  ==================  ==================  ======  ==================  ==================  ======  ==========  ========
tt          68.3                75.2                -9.1%   88.7                92.6                -4.2%   193.4       14.54
ss          61.3                74.4                -17.6%  79.4                91.5                -13.3%  167.6       12.46
ff          76.5                80.4                -4.9%   99.5                99.2                +0.3%   223.7       17.97
ss_highres  73.9                83.1                -11.0%  95.7                102.3               -6.5%   165.9       13.79
==========  ==================  ==================  ======  ==================  ==================  ======  ==========  ========

The model sees no wiring, so it now runs short: by 4.9 to 17.6% at a fan-out of two at every corner, and by 4.2 to 13.3% at a fan-out of three at every corner but ff, where it is 0.3% long. The thesis's error was 16% at most. The model is shortest at ss, where it was already 1.3% short of the schematic.

Liberty of the extracted mux
----------------------------

``make mcml-lib`` characterises the extracted mux with its bias cell at the four corners into ``lib/gimux_cml_CORNER.lib``, and ``signoff`` simulates its arcs again (``doc/characterisation.rst`` gives the method). The table below reads A0 to Y from it at the third input slew (174 ps) and at a fan-out of three, three times the Liberty's A0 capacitance, and ``gimux_mux2_1``'s A0 to X from ``lib/gimux_CORNER.lib`` at the same load and slew. The CMOS library has no ss_highres, so that row takes its ss. The MCML delays run between crossings of each pin's own mid-swing, and the CMOS delays at half the supply.

==========  =========  ===========  ===========  =========  ===========  ===========  ===========  =========  =====
Corner      Load (fF)  Y rise (ps)  Y fall (ps)  Mean (ps)  CMOS corner  X rise (ps)  X fall (ps)  Mean (ps)  Ratio
==========  =========  ===========  ===========  =========  ===========  ===========  ===========  =========  =====
tt          43.0       66.9         100.0        83.4       tt           252.2        250.1        251.2      3.0
ss          40.4       58.6         97.6         78.1       ss           357.3        362.5        359.9      4.6
ff          46.3       79.8         105.2        92.5       ff           182.6        179.6        181.1      2.0
ss_highres  42.5       79.8         109.2        94.5       ss           366.4        370.3        368.4      3.9
==========  =========  ===========  ===========  =========  ===========  ===========  ===========  =========  =====

The ratio of the two Liberty files at the same load and a 174 ps ramp reads the MCML mux 2.0 to 4.6 times faster than ``gimux_mux2_1``, for 15 times its area (362.88 um2 against 24.19 um2, without its bias cell) and a static power of 193.4 uW at tt. Along a chain of like gates the MCML mux is slower than its Liberty reads, so the ratio there is smaller. The chain above gives 92.6 ps a stage at tt, against 83.4 ps for the mean of the Liberty's two edges, because the chain's input edge comes from a like gate and not from a 174 ps ramp. A single output rises 25 to 39 ps sooner than it falls at this load, so a like gate's true and complement outputs are not mirror images, while the differential figures of the chain take the mean of both edges.

``lib/gimux_cml_pin_caps.csv`` holds each data pin's capacitance with its pair selected and unselected: A0 loads 14.35 fF selected and 10.05 fF unselected at tt, which the ``cml_mux2`` bench on the same netlists gives as 14.34 and 9.81 fF (``tests/test_mcml_charlib.py`` holds the two within 10%). S loads 39.4 fF, because the select pair is three times as wide as a data pair.

VCO on the schematics
---------------------

``make vco`` builds five stages of the VCO of figure 4.9, each an interpolating mux and a delay mux, from the static levels of figure 3.2 with no initial condition, and lets each ring go from its balanced operating point with a 2 uA, 10 ps kick. A ring has started when its differential reaches half the level source's within 20 periods and still has it at the end of the 30 ns run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 16 14 14

   * - corner
     - mode
     - control
     - period
     - amplitude
     - periods to grow
     - start-up
   * - ss
     - VCO
     - fast
     - 693.9 ps
     - 271 mV
     - 2.0
     - started
   * - ss
     - VCO
     - slow
     - 1066.1 ps
     - 315 mV
     - 1.0
     - started
   * - ss
     - VCO
     - even
     - 844.9 ps
     - 301 mV
     - 1.1
     - started
   * - ss
     - measure
     - fast
     - 547.4 ps
     - 217 mV
     - 5.3
     - started
   * - ss_highres
     - VCO
     - fast
     - 795.3 ps
     - 352 mV
     - 1.4
     - started
   * - ss_highres
     - VCO
     - slow
     - 1197.0 ps
     - 402 mV
     - 0.6
     - started
   * - ss_highres
     - VCO
     - even
     - 965.6 ps
     - 368 mV
     - 0.7
     - started
   * - ss_highres
     - measure
     - fast
     - 609.2 ps
     - 326 mV
     - 2.2
     - started

The level source's differential is 300.4 mV at ss and 369.6 mV at ss_highres. The period rises from the fast end through the even share to the slow end, and the tuning range, (f_max - f_min) over their mean, is 42% at ss and 40% at ss_highres. In VCO mode the fast end runs 27% (ss) and 31% (ss_highres) slower than in measure mode, against about 13% on the stand-in of the design review, so the ring sum at the fast end must use measure mode. The error against the Liberty sum, which the plan holds to 6% at the slow end, waits for the MCML Liberty.

Open items
----------

The layouts, LEF, Liberty and Verilog of both cells come with the next step, and until then every row of ``signoff/gimux_cml.toml`` is met on the schematic only. ``signoff/pending`` lists each of them.
