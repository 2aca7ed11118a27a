MCML study
==========

``gimux_cml_mux2`` is a differential MOS current-mode 2:1 mux (Y = S ? A1 : A0) with ``rppd`` loads, two data pairs on a select pair and an NMOS tail mirrored from ``gimux_cml_bias``. Its inputs sit at the same levels as its outputs, so any output can drive any input, select included. The cells are sized before any layout with the method of *Design and Optimization of MOS Current-Mode Logic Circuits Using Mathematical Programming* (chapter 5): device currents are fitted to alpha-power forms, and an optimiser minimises the RC delay of the gate under DC constraints. This page gives the fit, the sizing and the figures of the sized schematics. You redo all of it with ``make mcml``.

Every figure below was made on the committed schematics by one of these runs:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - run
     - what it makes
   * - ``make mcml-sizing``
     - the fit (``src/gimux/mcml/fit.toml``) and the sizing with its predictions (``src/gimux/mcml/sizing.toml``)
   * - ``signoff run signoff/gimux_cml.toml``
     - the benches ``cml_mux2`` and ``cml_bias`` on the schematics at the four corners, items ``ROW/schematic``
   * - ``make vco``
     - the VCO check on the schematics (``build/mcml/vco.txt``)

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
     - 48 um (twelve fingers) by 2 um
     - tail, 160 uA

``gimux_cml_bias`` takes 26.667 uA into IB through a diode-connected device of two tail fingers (8 um by 2 um), so the mirror ratio is 6. A 5 um ``rppd`` filter and an 8 um by 2 um gate capacitor separate IB from the VBN pin. Both schematics are written by ``src/gimux/mcml/schematic.py`` from ``sizing.toml``.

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
     - data pairs, saturated
     - VSB 0.15 to 0.35 V, VDS 0.25 to 0.6 V
   * - ``select``
     - 5.7
     - select pair, triode
     - VSB 0.1 to 0.3 V, VDS 0.01 to 0.15 V
   * - ``tail``, ``tail_clm``
     - 5.8 (and 5.8 with the term of 5.6)
     - tail and mirror, L = 2 um
     - VSB 0, VDS 0.2 to 0.5 V
   * - ``caps``
     - 5.1 to 5.3
     - the RC objective
     - operating points at 2, 4, 6 and 8 um

Every other point of each sweep is held out of the fit. The table gives the constants at tt and ss beside the thesis's 0.18 um constants, and the largest error on the points that the fit did not use.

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

The rms errors are 2 to 11%. Note three differences from the thesis. The fitted exponent is 2.4 to 2.75, not 1.2 to 1.4, and the fitted threshold sits about 0.11 V below the kit's own, because the sweeps start 50 mV above threshold where the alpha-power form bends. Without its VDS term (equation 5.5) the data form misses by up to a quarter, so the sizing uses equation 5.6. The kit's threshold falls as a finger widens, so the forms hold for 4 um fingers only. Two 4 um fingers carry exactly twice the current of one, while a single 8 um finger carries 29 to 33% more than that, so every MCML device is drawn in 4 um fingers. The fit refuses a form whose largest error on the points used passes 40%, which a broken sweep would cause.

Sizing
------

``src/gimux/mcml/sizing.py`` solves the five node voltages of the mux from the fitted currents and minimises the delay 0.69 R C_L at tt with SciPy's SLSQP. As in section 5.3.3, C_L is the output's fan-out of two data inputs (gate and overlap) and the two data drains on it. The data level uses equation 5.6 and the select level equation 5.7. At select balance the select pair sits about 50 mV above the kit's threshold, where the triode form puts it at its own threshold and doubles its transconductance, so the data level's saturation form takes over above VDS = VGS - Vth.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - constraint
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
   * - data and select fingers, tail fingers, load length
     - bounds
     - 1 to 6, 4 to 24, 1 to 20 um

The margins above the specification's limits cover the model's errors, which the next section gives for the sized mux: the data gain 9 to 19% above ngspice and the tail margin within 14 mV. The tail current is fixed at 160 uA, because the RC objective does not change when every width and the current scale together (section 5.5.1.1). The continuous optimum (1.42 data fingers) is rounded both ways, the shortest load on the 10 nm grid that meets every bound is found for each, and the faster one is kept. The tail and select finger counts, which the objective does not see, are then cut to the least that still meets every bound. With an earlier sizing whose tail was 1 um long, the tail ran 10.3% above its mirrored current at ff with its inputs held (``signoff sim signoff/gimux_cml.toml cml_bias --corner ff --schematic``), so the tail is 2 um long, as section 5.3.1.1 sets the tail length by the mirror error.

The thesis solved the same kind of problem with MATLAB and then moved the sizes by up to 15% by hand to balance the outputs. Here no size is moved by hand, and the rounding to whole fingers is part of the method.

Predicted against simulated
---------------------------

The sizing's predictions (``make mcml-sizing``) against the ``cml_mux2`` bench on the schematic (``signoff run signoff/gimux_cml.toml``). The simulated delay is the mean of both edges between zero crossings of the differential input and output of the mux in the chain of figure 5.10: a pwl pair drives a like gate, that gate drives the driver, the driver drives the mux, and the mux drives two like gates on their selected A0 pair, each of which drives one more. This is the fan-out of two that the sizing's objective takes, as the thesis's tables 5.1 and 5.2 give it. At a fan-out of three the same chain gives 80.2, 78.1, 87.0 and 87.2 ps at tt, ss, ff and ss_highres.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - delay, predicted
     - delay, simulated
     - data gain, predicted
     - data gain, simulated
     - tail margin, predicted
     - tail margin, simulated
   * - tt
     - 40.4 ps
     - 63.9 ps
     - 2.09
     - 1.81
     - 273 mV
     - 259 mV
   * - ss
     - 36.9 ps
     - 62.3 ps
     - 1.70
     - 1.44
     - 103 mV
     - 103 mV
   * - ff
     - 44.7 ps
     - 69.1 ps
     - 2.39
     - 2.19
     - 410 mV
     - 401 mV
   * - ss_highres
     - 44.8 ps
     - 69.5 ps
     - 2.07
     - 1.75
     - 72 mV
     - 75 mV

The predicted delay is 35 to 41% short, where the thesis's error was at most 16%. The objective leaves out the Miller charge of the load gates (a selected data pin takes 13.4 fF at tt driven alone and 13.9 fF as a load in the chain, against 10.8 fF of gate and overlap), the load resistor's own capacitance and the driver's finite edge. The order of the corners is right: ss is the fastest because its ``rppd`` is low, and ff and ss_highres the slowest because theirs is high. The model's data gain runs 9 to 19% and its select gain 6 to 39% above ngspice.

Figures at every corner
-----------------------

From ``signoff run signoff/gimux_cml.toml`` on the schematics. The swing is the smaller one-sided peak of Y - Y_N of the mux at a fan-out of two in the delay chain, on the settled levels before each input edge, because each edge kicks the output about 5% past I R through the data pair's gate-drain capacitance.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss
     - ff
     - ss_highres
   * - swing (mV)
     - 345.3
     - 277.5
     - 399.1
     - 365.6
   * - bound sqrt(2) (VGS - Vth) (mV)
     - 117.8
     - 99.1
     - 143.0
     - 103.5
   * - swing ratio (at least 1)
     - 2.93
     - 2.80
     - 2.79
     - 3.53
   * - eta (at least 0.4)
     - 0.498
     - 0.478
     - 0.500
     - 0.496
   * - gain of A0 and A1
     - 1.81
     - 1.44
     - 2.19
     - 1.75
   * - gain of S
     - 2.46
     - 1.72
     - 3.15
     - 2.29
   * - least gain (at least 1)
     - 1.81
     - 1.44
     - 2.19
     - 1.75
   * - tail margin (at least 50 mV)
     - 259.2
     - 103.2
     - 400.8
     - 75.2
   * - mirror error (at most 10%)
     - 2.7
     - 2.0
     - 7.8
     - 2.7
   * - off current of a held pair (nA)
     - 231
     - 1603
     - 19
     - 393
   * - A0 capacitance, selected (fF)
     - 13.4
     - 12.3
     - 14.7
     - 13.1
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
     - 63.9
     - 62.3
     - 69.1
     - 69.5
   * - delay at a fan-out of three (ps)
     - 80.2
     - 78.1
     - 87.0
     - 87.2
   * - static power of one mux (uW)
     - 194.3
     - 169.4
     - 223.1
     - 168.1

Every row holds at every corner with the least gain at ss, 1.44 against the sizing's bound of 1.36. ``tests/test_mcml.py`` checks the figures that ``signoff`` takes as printed against a second opinion at tt: the bound by hand from the printed VGS and Vth, the swing against the tail current times the load (within 5%), the gain against two DC points, the mirror error against the two bare devices, the A0 capacitance against W L Cox plus overlap, and the delay at a fan-out of two against a chain that the test writes itself and that ngspice measures (within 3%). The data pins load 1.5 to 1.7 times more with their pair selected, which a ring sum must take into account.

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
     - 696.5 ps
     - 278 mV
     - 2.0
     - started
   * - ss
     - VCO
     - slow
     - 1071.6 ps
     - 322 mV
     - 1.0
     - started
   * - ss
     - VCO
     - even
     - 848.7 ps
     - 306 mV
     - 1.0
     - started
   * - ss
     - measure
     - fast
     - 548.0 ps
     - 225 mV
     - 4.8
     - started
   * - ss_highres
     - VCO
     - fast
     - 801.9 ps
     - 361 mV
     - 1.4
     - started
   * - ss_highres
     - VCO
     - slow
     - 1208.7 ps
     - 410 mV
     - 0.6
     - started
   * - ss_highres
     - VCO
     - even
     - 972.1 ps
     - 374 mV
     - 0.7
     - started
   * - ss_highres
     - measure
     - fast
     - 613.2 ps
     - 336 mV
     - 2.2
     - started

The level source's differential is 303.5 mV at ss and 373.3 mV at ss_highres. The period rises from the fast end through the even share to the slow end, by 42% at ss and 40% at ss_highres over the three VCO points. In VCO mode the fast end runs 27% (ss) and 31% (ss_highres) slower than in measure mode, against about 13% on the stand-in of the design review, so the ring sum at the fast end must use measure mode. The error against the Liberty sum, which the plan holds to 6% at the slow end, waits for the MCML Liberty.

Open items
----------

The layouts, LEF, Liberty and Verilog of both cells come with the next step, and until then every row of ``signoff/gimux_cml.toml`` is met on the schematic only. ``signoff/pending`` lists each of them.
