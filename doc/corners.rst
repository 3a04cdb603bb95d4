Crossed corners
===============

The three corners of the sign-off run move process, supply, temperature and the passives together:
slow devices with high poly and MIM at 125 C and 1.71 V, and fast devices with low poly and MIM at
-40 C and 1.89 V. The specification allows any mix of a 1.8 V supply within 5%, -40 to 125 C,
the device corners and the poly and MIM corners, so a block can also fail where slow devices meet
cold, fast devices meet a low supply, or the devices and the passives are skewed against each
other. We run each block's shortest testbench once at those crossings, outside CI, before the
corners count as closed.

Corners
-------

The corners live in ``corners/crossed.toml``, a configuration of kind ``models`` of its own. It
lists every cell in ``cells/`` and one bench for each testbench, and includes none of the locked
limits. It sits outside ``signoff/``, so CI never runs it, and ``signoff sim`` reads it there
as it is. Its one row only makes ``signoff sim --samples 20`` draw mismatch samples of the
slicer. The threshold testbench is the sign-off one, ``benches/rxstrobe_threshold.sp`` (bench
``rxthr`` of the sign-off configuration). It sweeps one input into both amplifiers, the strobe
amplifier with its gate open, at vref = vdd/2 and 150 mV either side, and prints where each
output rises through vdd/2 relative to vref. The amplifiers' loads draw no current at DC, so the
outputs carry only their wire load there. A small testbench of this folder goes with it:
``dly_outb.sp`` drives the delay line at code 0 from a CMOS strobe and prints how far outb and
outb_b trail outa and outa_b.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - poly and MIM
   * - ``ss_m40c_1v71``
     - ss
     - 1.71 V
     - -40 C
     - typical
   * - ``ff_125c_1v71``
     - ff
     - 1.71 V
     - 125 C
     - typical
   * - ``ss_125c_1v71_rclow``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ss_m40c_1v71_rclow``
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ``ff_m40c_1v89_rchigh``
     - ff
     - 1.89 V
     - -40 C
     - high
   * - ``ff_125c_1v71_rchigh``
     - ff
     - 1.71 V
     - 125 C
     - high

For the two skewed pairs we did not know in advance which end of temperature and supply hurts a
block more, so each skew is run at both ends. We first took slow devices with low passives hot and
fast devices with high passives cold at the high supply, and added the other end after the first
results. For slow devices with low passives, -40 C at 1.71 V turned out worse for almost every
block: it breaks the receiver amplifier, slows the slicer past half a UI and gives the worst leg
linearity, pad edge and din jitter. Only the delay line is slower hot (a range of 1562 ps against
1501 ps). For fast devices with high passives, -40 C at 1.89 V is the harder end for timing
(shortest deserialiser hold margin, shortest delay range), while 125 C at 1.71 V moves the leg trim
codes furthest up (39 and 45). The calibration resistor follows the locked corners (202 ohm with
slow devices, 198 ohm with fast).

Running
-------

::

   corners/run.sh                              # every bench at every crossed corner
   BENCHES="txser slicer" corners/run.sh       # some benches
   CORNERS="ss_m40c_1v71" corners/run.sh       # some corners

The script checks that the configuration lists exactly the cells in ``cells/``, then runs
``signoff sim corners/crossed.toml BENCH --corner CORNER -j 1`` for each pair, two at a time, each
with one ngspice thread. ``slicer_mismatch`` is the slicer bench with ``--samples 20``, and
``make corners`` runs the whole set. Every run
has its own folder under ``build/corners/<UTC time>/``, and ``table.md`` there holds every
figure that each run printed, with its CPU time and exit status. ``RUN_DIR`` points the script
at an earlier folder, where it keeps the runs that finished and runs the rest. Without the loop
bench a whole run took 3.0 CPU hours, most of it in the dly bench (12 to 14 CPU minutes a
corner, 34 at ``ff_m40c_1v89_rchigh``). The loop bench comes on top.

Results
-------

Every figure below is schematic (transistors with junction areas and estimated wire loads) and
comes from ``corners/run.sh`` runs on 2026-12-21 between 00:52 and 03:19 UTC, kept in one run
folder. They used the cells and testbenches of commit 56885fc, with two exceptions. Five dly runs
used an earlier dly testbench, which held DQS at vref for the first 0.4 ns and loaded outb_b with
three flip-flop clocks instead of four. The run at ``ss_125c_1v71_rclow`` used the committed one
and gave the same step and range as an earlier run on an older testbench (23.9 ps, 1562 ps).
The zcal and relring runs took zqswap, relring and the zcal bench as they stood at 03:00 UTC.
Figures that miss a specification row or a budget of the architecture are in bold.
The receiver threshold, slicer and deser tables and the delay line's row at
``ff_m40c_1v89_rchigh`` were run again on the redesigned receive path, and say so.

txser (ckdiv, ser2, ser4)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - ser2 clock to q (at most 300 ps)
     - din jitter, p-p (at most 30 ps)
     - ckdiv duty (50 +-3%)
     - din errors of 128
   * - ``ss_m40c_1v71``
     - 263 ps
     - 11.5 ps
     - 49.3%
     - 0
   * - ``ff_125c_1v71``
     - 191 ps
     - 4.9 ps
     - 50.0%
     - 0
   * - ``ss_125c_1v71_rclow``
     - 264 ps
     - 7.4 ps
     - 49.8%
     - 0
   * - ``ss_m40c_1v71_rclow``
     - 263 ps
     - 11.5 ps
     - 49.3%
     - 0
   * - ``ff_m40c_1v89_rchigh``
     - 156 ps
     - 7.0 ps
     - 49.8%
     - 0
   * - ``ff_125c_1v71_rchigh``
     - 191 ps
     - 4.9 ps
     - 50.0%
     - 0

The serialiser contains no poly or MIM, so the skewed passives leave it unchanged.

drvleg_iv (drv_leg trim and linearity)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code is the one nearest 200 ohm with the pad at vdd/2. Linearity is the largest change of
resistance from 0.2 to 1.6 V at the pad, relative to the value at 0.9 V, at that code.

.. list-table::
   :header-rows: 1

   * - corner
     - pull-up code, ohm
     - pull-down code, ohm
     - pull-up range, codes 0 to 63
     - pull-down range, codes 0 to 63
     - linearity, pull-up (at most 10%)
     - linearity, pull-down (at most 10%)
   * - ``ss_m40c_1v71``
     - 36, 200.5
     - 27, 199.0
     - 345 to 152 ohm
     - 306 to 135 ohm
     - **19.0%**
     - 9.9%
   * - ``ff_125c_1v71``
     - 32, 200.2
     - 37, 200.1
     - 327 to 146 ohm
     - 347 to 154 ohm
     - 6.7%
     - 6.8%
   * - ``ss_125c_1v71_rclow``
     - 30, 199.6
     - 32, 198.1
     - 319 to 141 ohm
     - 324 to 145 ohm
     - **10.9%**
     - **16.7%**
   * - ``ss_m40c_1v71_rclow``
     - 30, 200.3
     - 19, 200.4
     - 321 to 142 ohm
     - 275 to 121 ohm
     - **24.2%**
     - **16.8%**
   * - ``ff_m40c_1v89_rchigh``
     - 32, 200.8
     - 29, 199.8
     - 330 to 146 ohm
     - 313 to 139 ohm
     - 4.6%
     - 1.1%
   * - ``ff_125c_1v71_rchigh``
     - 39, 199.3
     - 45, 199.5
     - 355 to 158 ohm
     - 380 to 169 ohm
     - 5.3%
     - 4.6%

Every corner reaches 200 ohm inside the trim range, with codes from 19 to 45, and no step goes
the wrong way.

drvleg (four legs into the channel)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - pad edge 20 to 80%, rise, fall
     - d to pad, rise, fall
     - oe to pad
   * - ``ss_m40c_1v71``
     - **133**, 118 ps
     - 318, 323 ps
     - 124 ps
   * - ``ff_125c_1v71``
     - 70, 79 ps
     - 263, 252 ps
     - 100 ps
   * - ``ss_125c_1v71_rclow``
     - 89, 121 ps
     - 325, 318 ps
     - 121 ps
   * - ``ss_m40c_1v71_rclow``
     - **136**, 118 ps
     - 317, 321 ps
     - 121 ps
   * - ``ff_m40c_1v89_rchigh``
     - 75, 58 ps
     - 205, 211 ps
     - 76 ps
   * - ``ff_125c_1v71_rchigh``
     - 70, 72 ps
     - 267, 256 ps
     - 104 ps

The write-eye budget of the architecture assumes 120 ps edges at the slow corner.

bias
~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - output current (50 uA)
     - spread over 0.4 to 1.0 V at the output
   * - ``ss_m40c_1v71``
     - 48.9 uA
     - 2.3%
   * - ``ff_125c_1v71``
     - 50.5 uA
     - 1.6%
   * - ``ss_125c_1v71_rclow``
     - 50.2 uA
     - 1.2%
   * - ``ss_m40c_1v71_rclow``
     - 48.9 uA
     - 2.3%
   * - ``ff_m40c_1v89_rchigh``
     - 50.2 uA
     - 1.1%
   * - ``ff_125c_1v71_rchigh``
     - 50.5 uA
     - 1.6%

deser (deser4, rxdiv)
~~~~~~~~~~~~~~~~~~~~~

The bench feeds the two slicers, rxdiv and both deserialisers from ideal-edged outa, outa_b and
outb_b sources through 50 ohm, with outb_b half a UI (312.5 ps) after outa_b as the architecture
states. Both deserialisers load on outb_b, and clk4d must rise after the last output change of
each load.

.. list-table::
   :header-rows: 1

   * - corner
     - errors of 48 bits (0)
     - ld after the load clock
     - ld before the load clock
     - clk4d after the last output change
     - ld hold margin
   * - ``ss_m40c_1v71``
     - 0
     - 472 ps
     - 781 ps
     - 269 ps
     - 621 ps
   * - ``ff_125c_1v71``
     - 0
     - 337 ps
     - 926 ps
     - 203 ps
     - 406 ps
   * - ``ss_125c_1v71_rclow``
     - 0
     - 467 ps
     - 801 ps
     - 281 ps
     - 580 ps
   * - ``ss_m40c_1v71_rclow``
     - 0
     - 472 ps
     - 781 ps
     - 269 ps
     - 621 ps
   * - ``ff_m40c_1v89_rchigh``
     - 0
     - 279 ps
     - 977 ps
     - 163 ps
     - 345 ps
   * - ``ff_125c_1v71_rchigh``
     - 0
     - 337 ps
     - 926 ps
     - 203 ps
     - 406 ps

These figures come from ``signoff sim signoff/dobbit.toml deser`` at each sign-off corner with
its four ends of temperature and supply, and from ``corners/crossed.toml`` at ``ss_m40c_1v71``
and ``ff_125c_1v71``, on the low-Vt slicer pair of commit 6d19888 (2026-12-22). The bench's cells
contain no poly or MIM, so each crossing with skewed passives gives the figures of the run at the
same devices, temperature and supply. Loads whose outputs power up in their own nibble are no
longer timed. On the earlier slicer the bench loaded one wrong bit at ``ss_m40c_1v71``, and at
``ff_125c_1v71`` it printed its clk4 and clk4d figures as lost because no output changed at the
first load.

vrefdac
~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - vref_rx at code 16 (vdd/2)
     - largest error over 32 codes
     - slicer kickback
   * - ``ss_m40c_1v71``
     - 0.855 V
     - below 0.01 mV
     - 0.69 mV
   * - ``ff_125c_1v71``
     - 0.855 V
     - below 0.01 mV
     - 0.91 mV
   * - ``ss_125c_1v71_rclow``
     - 0.855 V
     - below 0.01 mV
     - 0.96 mV
   * - ``ss_m40c_1v71_rclow``
     - 0.855 V
     - below 0.01 mV
     - 0.78 mV
   * - ``ff_m40c_1v89_rchigh``
     - 0.945 V
     - below 0.01 mV
     - 1.00 mV
   * - ``ff_125c_1v71_rchigh``
     - 0.855 V
     - below 0.01 mV
     - 0.82 mV

slicer (data amplifier, dlymatch, slicers)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench puts the data amplifier (an rxstrobe instance) and dlymatch in front of one slicer
pair, and clocks them from the strobe amplifier and a second dlymatch. A second slicer pair takes
its data straight from a pad source against vref. The table comes from
``signoff sim corners/crossed.toml slicer --samples 20`` on the cells of commit 83f6f98
(2026-12-22). Every sample made 12 decisions on each pair at +-60 mV and none was wrong.

.. list-table::
   :header-rows: 1

   * - corner
     - clock to q, amplified pair, 20 samples (at most 250 ps)
     - clock to q, direct pair, 20 samples (at most 250 ps)
   * - ``ss_m40c_1v71``
     - 116 to 120 ps
     - 159 to 166 ps
   * - ``ff_125c_1v71``
     - 86 to 89 ps
     - 112 to 117 ps
   * - ``ss_125c_1v71_rclow``
     - 115 to 122 ps
     - 155 to 162 ps
   * - ``ss_m40c_1v71_rclow``
     - 116 to 120 ps
     - 159 to 166 ps
   * - ``ff_m40c_1v89_rchigh``
     - 63 to 65 ps
     - 80 to 86 ps
   * - ``ff_125c_1v71_rchigh``
     - 86 to 89 ps
     - 112 to 117 ps

zcal (replica leg, zqswap, slicer)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - pull-up after calibration (45 to 55 ohm)
     - pull-down after calibration (45 to 55 ohm)
     - codes found, pull-up, pull-down
   * - ``ss_m40c_1v71``
     - 50.1 ohm
     - 50.4 ohm
     - 36, 26
   * - ``ff_125c_1v71``
     - 49.5 ohm
     - 49.5 ohm
     - 33, 38
   * - ``ss_125c_1v71_rclow``
     - 50.5 ohm
     - 50.6 ohm
     - 29, 31
   * - ``ss_m40c_1v71_rclow``
     - 50.0 ohm
     - 50.6 ohm
     - 30, 18
   * - ``ff_m40c_1v89_rchigh``
     - 49.0 ohm
     - 49.4 ohm
     - 34, 30
   * - ``ff_125c_1v71_rchigh``
     - 49.5 ohm
     - 49.7 ohm
     - 40, 46

relring
~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - relring period (ring / 8)
   * - ``ss_m40c_1v71``
     - 42.2 ns
   * - ``ff_125c_1v71``
     - 32.6 ns
   * - ``ss_125c_1v71_rclow``
     - 43.6 ns
   * - ``ss_m40c_1v71_rclow``
     - 42.2 ns
   * - ``ff_m40c_1v89_rchigh``
     - 27.2 ns
   * - ``ff_125c_1v71_rchigh``
     - 32.6 ns

The table in ``rtl/rel_cal.sv`` maps these periods to release code 4 at the slow crossings and 7
at the fast ones. Whether those codes keep the boost width inside 0.7 to 1.0 UI there is for the
loop bench, which is listed in the configuration and in ``corners/run.sh`` but was not run at the
crossings for this document. These periods were measured before the latch was drawn, so the
relring carried no estimated line loads yet.

monitor (drawn padmon, loaded by the drawn bstlatch)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Unlike the rest of this page, these figures come from the extracted layouts of the pad monitor
and the latch (capacitance only). They were made by ``BENCHES=monitor corners/run.sh``, one run a
corner of about 10 CPU s, on the cells and layout scripts of commit 896f9c0 (2026-12-21, 11:23
UTC) and again on those of commit f2816f7 (13:56 UTC), whose latch loads mon with larger
inverters. The limit is the 150 ps of the sign-off corners' own row.

.. list-table::
   :header-rows: 1

   * - corner
     - delay_ps, 896f9c0
     - rise, fall (ps), f2816f7
     - delay_ps, f2816f7
   * - ``ss_m40c_1v71``
     - **182.3**
     - 196.0, 196.1
     - **196.1**
   * - ``ff_125c_1v71``
     - 83.4
     - 97.2, 93.0
     - 97.2
   * - ``ss_125c_1v71_rclow``
     - 128.9
     - 142.6, 137.5
     - 142.6
   * - ``ss_m40c_1v71_rclow``
     - **182.3**
     - 196.1, 196.1
     - **196.1**
   * - ``ff_m40c_1v89_rchigh``
     - 81.8
     - 97.7, 65.0
     - 97.7
   * - ``ff_125c_1v71_rchigh``
     - 83.4
     - 97.2, 93.0
     - 97.2

Cold slow devices are the monitor's worst crossing. The drawn monitor took 182 ps there against
198 ps on the schematic before it was resized, and the latch that now holds the boost window at
ss_125c_1v71 adds another 14 ps, so it misses the row's 150 ps by 46 ps.

rxstrobe_threshold and dly_outb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold is the input level at which an amplifier's output crosses vdd/2, less vref. The
bench sweeps both instances (DQS with its gate open, and the DQ copy) about vdd/2 and 150 mV
either side of it, and gives the worst. The same deck is the sign-off bench ``rxthr``. The supply
current is one instance's with its input at vref. The outb figures come from the delay line at
code 0 driven by a CMOS strobe. Both were run with ``signoff sim corners/crossed.toml`` on the
cells of commit 83f6f98 (2026-12-22), schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - rxstrobe threshold against vref (within 10 mV)
     - supply current at vref
     - outb after outa
     - outb_b after outa_b
   * - ``ss_m40c_1v71``
     - 1.9 mV
     - 887 uA
     - 434 ps
     - 501 ps
   * - ``ff_125c_1v71``
     - -0.6 mV
     - 963 uA
     - 278 ps
     - 332 ps
   * - ``ss_125c_1v71_rclow``
     - 0.2 mV
     - 915 uA
     - 434 ps
     - 503 ps
   * - ``ss_m40c_1v71_rclow``
     - 3.0 mV
     - 906 uA
     - 434 ps
     - 501 ps
   * - ``ff_m40c_1v89_rchigh``
     - -0.04 mV
     - 1019 uA
     - 231 ps
     - 278 ps
   * - ``ff_125c_1v71_rchigh``
     - -0.5 mV
     - 942 uA
     - 278 ps
     - 332 ps

dly (rxstrobe, dly, matched data path)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs the strobe amplifier, the delay line at all 128 codes and the matched data path
(a second rxstrobe and dlymatch). The duty error is the largest difference between the delays to
the two sampling edges over every code. The row of ``ff_m40c_1v89_rchigh`` comes from
``signoff sim corners/crossed.toml dly`` on the delay line and dlymatch of commit 6d19888
(2026-12-22), with standard-Vt interpolator pull-downs and wider return and interpolator
pull-ups. Its one backward step is on the falling edge from code 55 to 56.

.. list-table::
   :header-rows: 1

   * - corner
     - largest step (at most 30 ps)
     - range (at least 650 ps)
     - smallest step (monotonic, at least 0)
     - insertion at code 0
     - data path against strobe path (at most 60 ps)
     - duty error (read budget 30 ps)
     - outb after outa
   * - ``ss_m40c_1v71``
     - 27.0 ps
     - 1501 ps
     - **-0.81 ps**
     - 1013 ps
     - **542 ps**
     - **555 ps**
     - 436 ps
   * - ``ff_125c_1v71``
     - 19.2 ps
     - 1140 ps
     - 1.9 ps
     - 401 ps
     - 18 ps
     - 18 ps
     - 278 ps
   * - ``ss_125c_1v71_rclow``
     - 23.9 ps
     - 1562 ps
     - 4.4 ps
     - 578 ps
     - 16 ps
     - 18 ps
     - 436 ps
   * - ``ss_m40c_1v71_rclow``
     - 27.0 ps
     - 1501 ps
     - **-0.81 ps**
     - 1013 ps
     - **542 ps**
     - **555 ps**
     - 436 ps
   * - ``ff_m40c_1v89_rchigh``
     - 13.8 ps
     - 930 ps
     - **-1.03 ps**
     - 361 ps
     - 7 ps
     - 16 ps
     - 231 ps
   * - ``ff_125c_1v71_rchigh``
     - 19.2 ps
     - 1140 ps
     - 1.9 ps
     - 401 ps
     - 18 ps
     - 18 ps
     - 278 ps

What failed
-----------

Each failure below was met at a crossing. The figures of the sign-off corners are in the README.
Those marked mended were fixed in the cells afterwards, and their tables above were run again. Four kinds of figure here come from ``signoff sim``
runs on the same corners and on ``ss_125c_1v71``, outside the run folder (2026-12-21, 01:20 to
03:18 UTC): the slicer testbench of commit a4d3e2b with 20 mismatch samples, edge times read from
the waveforms of the deser testbench, a copy of the deser testbench that names the check it lost,
and a trial copy of rxstrobe. All are schematic.

Receiver amplifier at slow devices and -40 C (mended)
   At ``ss_m40c_1v71`` (and with low passives) the first rxstrobe switched 115 mV below vref,
   because its standard-Vt PMOS input pair could not carry the 200 uA floor that the NMOS mirror
   set in the tail with 0.85 V of gate drive, and the complementary bias collapsed. The DQ copy
   never switched at +-60 mV and the slicer bench saw no strobe edge. The amplifier was redesigned
   around matched pairs (``doc/failures.rst``, strobe path) and now stays within 3 mV of vref at
   every crossing (table above).

Slicer clock to q at slow devices and -40 C (mended)
   The slicer of commit a4d3e2b took 302 ps from clock to q at ``ss_m40c_1v71`` against the
   250 ps budget (295 to 327 ps over 20 mismatch samples, 7 of them with wrong decisions), and
   the deser bench loaded one stale bit of 48 there. Only the falling q was slow. A 0 decision has
   the lower input common mode (about 0.8 V), which left the standard-Vt input pair about 0.1 V of
   overdrive in the cold. The input pair is now low-Vt, and the slicer bench also drives a second
   slicer pair straight from the pad source, because the data amplifier in front hid the slow
   case. Note that outb trails outa by 434 ps at ``ss_m40c_1v71``, which covers the slicer's
   clock to q plus the deserialiser's setup there.

Leg linearity with slow devices
   The pull-up resistance changes by 19.0% from 0.2 to 1.6 V at the pad at ``ss_m40c_1v71`` and by
   24.2% at ``ss_m40c_1v71_rclow``, and the pull-down by 16.7% at ``ss_125c_1v71_rclow``, against
   10%. The share of the leg in the transistor is largest with slow devices, low poly and cold, and
   the PMOS saturates with 1.5 V across it at a 0.2 V pad, as the NMOS does at 1.6 V. The trim
   codes at 200 ohm span only 19 to 45 over all crossings, so the leg can take more poly and wider
   transistors (a smaller transistor share) and still calibrate, as was done for the pull-down at
   the sign-off corners.

Pad rise edge at slow devices and -40 C
   Four legs give a 133 ps rising edge at ``ss_m40c_1v71`` (136 ps with low passives), above the
   120 ps that the write-eye budget assumes at the slow corner (119 ps at ``ss_125c_1v71``). No row
   judges the edge alone. The lane at ``ss_m40c_1v71`` will show whether the write eye still holds,
   and a stronger pull-up predriver would bring the edge back.

Delay line at fast devices with high passives (mended)
   At ``ff_m40c_1v89_rchigh`` the delays to the two sampling edges differed by up to 35 ps over
   the codes, above the 30 ps of duty distortion in the read-eye budget, because the falling edge
   gained about 7 ps a code more than the rising edge within each coarse step, and the two return
   chains ended on opposite edges. With wider return NAND pull-ups, a wider predriver and
   standard-Vt interpolator pull-downs (commit 6d19888) the full sweep gives 16 ps there, but one
   step goes back 1.03 ps (falling edge, code 55 to 56), close to the 1 ps resolution of the
   bench's time step. The short duty bench (``dly_duty``, code 0 and the middle fine code of every
   coarse step) gives at most 25.8 ps over the six crossings with the redesigned rxstrobe
   (``ss_m40c_1v71_rclow``), run with ``signoff sim corners/crossed.toml dly_duty`` on commit
   83f6f98.

deser bench at fast devices, 125 C (mended)
   At ``ff_125c_1v71`` the deser bench printed its clk4 and clk4d figures as lost, because the
   deserialiser outputs already held the first nibble at power-up and its search for the last
   output change found none. An output that already holds its new bit is no longer timed, one
   that should change and does not still fails the run, and loads 2 to 6 must all be timed.
