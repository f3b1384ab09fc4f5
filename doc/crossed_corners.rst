Crossed corners
===============

The locked corners pair slow transistors with a cold, low supply and fast ones
with a hot, high supply. The specification's ranges also allow the crossings
below, so each block's shortest bench was run once at every crossing, and the
whole DAC at two of them. These runs are not part of CI. ``make crossed`` runs
them from ``crossed/krisetdac.toml`` and ``crossed/source_array.toml``, which
include the sign-off configurations and add the corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 105 °C
     - high
   * - ff_cold
     - ff
     - 1.62 V
     - -40 °C
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62 V, 1.98 V
     - -40 °C, 105 °C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.62 V, 1.98 V
     - -40 °C, 105 °C
     - typical
   * - ss_low_res
     - ss
     - 1.62 V
     - -40 °C
     - low
   * - ff_high_res
     - ff
     - 1.98 V
     - 105 °C
     - high

Reference amplifier referenced to vdd
-------------------------------------

These runs are of the reference amplifier whose folded-cascode first stage and
pfet output stage are referenced to ``vdd``, with the cascode gate line carried
with ``vdd``, at commit f398dba. They cover the amplifier's own benches only:

::

   signoff sim crossed/krisetdac.toml bias_loop startup supply_rejection supply_step \
     --corner ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_low_res,ff_high_res \
     --samples 0 -j 3 --out build/crossed_amp

The source array is extracted from its layout, every other block is on its
schematic, and there is no mismatch. The start-up figures are the worse of the
1 µs and the 1 ms ramp at ``vref`` = 0.6 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference loop PM (``bias_loop``)
     - Crossover (``bias_loop``)
     - Loop gain at 1 Hz (``bias_loop``)
     - Start-up, worst ramp (``startup``)
     - Early output, worst ramp (``startup``)
     - Peak over final (``startup``)
     - Rejection at 10 kHz (``supply_rejection``)
     - Rejection at 1 MHz (``supply_rejection``)
     - Output shift, 20 mV step (``supply_step``)
   * - ss_hot
     - 77.6°
     - 0.33 MHz
     - 86.0 dB
     - 7.47 µs
     - 1.23 mV
     - 0.01 %
     - 59.5 dB
     - 20.5 dB
     - 1.67 mV
   * - ff_cold
     - 72.4°
     - 0.68 MHz
     - 89.7 dB
     - 6.97 µs
     - 1.25 mV
     - 0.15 %
     - 59.3 dB
     - 24.3 dB
     - 2.07 mV
   * - sf_cold
     - 79.0°
     - 0.56 MHz
     - 88.9 dB
     - 7.78 µs
     - 1.39 mV
     - 0.15 %
     - 55.2 dB
     - 23.9 dB
     - 2.13 mV
   * - sf_hot
     - 79.1°
     - 0.41 MHz
     - 87.0 dB
     - 5.64 µs
     - 1.15 mV
     - 0.03 %
     - 64.2 dB
     - 21.5 dB
     - 1.71 mV
   * - fs_cold
     - 69.1°
     - 0.56 MHz
     - 89.7 dB
     - 8.70 µs
     - 1.32 mV
     - 0.11 %
     - 59.6 dB
     - 20.8 dB
     - 2.11 mV
   * - fs_hot
     - 74.1°
     - 0.40 MHz
     - 71.2 dB
     - 8.53 µs
     - 469.6 mV
     - 57.00 %
     - 66.9 dB
     - 20.5 dB
     - 1.69 mV
   * - ss_low_res
     - 74.0°
     - 0.72 MHz
     - 88.9 dB
     - 5.44 µs
     - 1.41 mV
     - 0.20 %
     - 58.8 dB
     - 26.6 dB
     - 2.02 mV
   * - ff_high_res
     - 76.8°
     - 0.32 MHz
     - 77.7 dB
     - 9.85 µs
     - 1.14 mV
     - 0.02 %
     - 62.5 dB
     - 20.2 dB
     - 1.68 mV

The same ``startup`` run also covered both ends of the stated ``vref`` range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up, 0.582 V
     - Early output, 0.582 V
     - Peak over final, 0.582 V
     - Start-up, 0.618 V
     - Early output, 0.618 V
     - Peak over final, 0.618 V
   * - ss_hot
     - 7.52 µs
     - 1.23 mV
     - 0.02 %
     - 7.43 µs
     - 1.23 mV
     - 0.01 %
   * - ff_cold
     - 6.99 µs
     - 1.25 mV
     - 0.24 %
     - 6.96 µs
     - 1.25 mV
     - 0.21 %
   * - sf_cold
     - 7.78 µs
     - 1.39 mV
     - 0.15 %
     - 7.78 µs
     - 1.39 mV
     - 0.16 %
   * - sf_hot
     - 5.66 µs
     - 1.15 mV
     - 0.04 %
     - 5.62 µs
     - 1.15 mV
     - 0.02 %
   * - fs_cold
     - 8.72 µs
     - 1.32 mV
     - 0.10 %
     - 8.67 µs
     - 1.32 mV
     - 0.10 %
   * - fs_hot
     - 8.79 µs
     - 468.4 mV
     - 61.45 %
     - 8.29 µs
     - 1.26 mV
     - 0.01 %
   * - ss_low_res
     - 5.44 µs
     - 1.41 mV
     - 0.25 %
     - 5.43 µs
     - 1.41 mV
     - 0.24 %
   * - ff_high_res
     - 9.99 µs
     - 1.14 mV
     - 0.03 %
     - 9.72 µs
     - 1.14 mV
     - 0.02 %

fs_hot misses four rows of the sign-off configuration, all on the 1 µs ramp:
``startup_quiet`` (469.6 mV against 2.34 mV), ``startup_overshoot`` (57.0 %
against 2 %), ``startup_quiet_range`` (468.4 mV at 0.582 V) and
``startup_overshoot_range`` (61.5 % at 0.582 V). There ``ready`` rose at
7.68 µs, while the ladder was still at 0.10 V of its final 0.650 V and ``vbp``
was coming down from ``vdd`` through 1.12 V. The ladder settled only at
9.53 µs, and ``vout`` went up to 469.6 mV at 9.08 µs, fell back to about
17 mV and reached code 128 (299.1 mV) by about 20 µs. At 0.582 V ``ready``
rose at 7.67 µs, 2.12 µs before the ladder settled. At 0.618 V it rose 3.95 µs
after the ladder settled and the rows were met, against 4.8 to 7.5 µs at every
other crossing and end of the range, so the detector's timer started early
there too. The 1 ms ramp met every row at fs_hot. The earlier amplifier met
both rows at fs_hot (1.38 mV, 0.66 %, final run below). The next section
gives the cause and the fix.

Every other row holds at every crossing. The closest are
``supply_rejection_1m`` at ff_high_res (20.2 dB against 20 dB), ss_hot and
fs_hot (20.5 dB) and fs_cold (20.8 dB), ``supply_step`` at sf_cold (2.13 mV
against 2.34 mV), and ``supply_rejection_10k`` at sf_cold (55.2 dB against
50 dB). The reference loop keeps 69.1° or more.

Start-up with the units-lit check
---------------------------------

The fs_hot miss came from the ready detector's window on the tap. With ``vbp``
coming down from ``vdd`` the array stays dark for several µs, and at fs_hot the
window's pair works in triode and reads a tap at 0 V as settled (see the design
notes, Start-up). The detector now also waits until four unit replicas on
``vbp`` outpull one bias unit. ``startup`` was run again at every crossing and
at both ends of the ``vref`` range on that design, with the source array
extracted and no mismatch:

::

   signoff sim crossed/krisetdac.toml startup \
     --corner ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_low_res,ff_high_res \
     --samples 0 -j 2 --out build/r10_xstart

and the same with ``--at vref=0.582,0.618`` (fs_hot from an earlier run of the
same design, ``build/r8_fs``), at commit c8cdfae, which added the check. Every crossing meets ``startup``,
``startup_quiet`` and
``startup_overshoot`` at all three ``vref`` values.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up, worst ramp, 0.582 / 0.6 / 0.618 V
     - Early output, worst ramp
     - Peak over final
   * - ss_hot
     - 7.54 / 7.49 / 7.45 µs
     - 1.23 mV
     - 0.015 %
   * - ff_cold
     - 7.01 / 6.99 / 6.98 µs
     - 1.25 mV
     - 0.243 %
   * - sf_cold
     - 7.81 / 7.80 / 7.80 µs
     - 1.39 mV
     - 0.164 %
   * - sf_hot
     - 5.67 / 5.65 / 5.63 µs
     - 1.15 mV
     - 0.036 %
   * - fs_cold
     - 8.74 / 8.72 / 8.69 µs
     - 1.32 mV
     - 0.105 %
   * - fs_hot
     - 8.81 / 8.54 / 8.31 µs
     - 1.26 mV
     - 0.009 %
   * - ss_low_res
     - 5.46 / 5.45 / 5.45 µs
     - 1.41 mV
     - 0.274 %
   * - ff_high_res
     - 10.01 / 9.86 / 9.74 µs
     - 1.14 mV
     - 0.030 %

``wakeup`` and ``brownout`` ran at fs_hot, ss_hot and ff_cold on the same
design (``signoff sim crossed/krisetdac.toml wakeup brownout --corner
fs_hot,ss_hot,ff_cold --samples 0``). Wake-up took 16.8 to 22.6 µs (ss_hot the
longest), the output stayed under 0.001 mV before the ladder settled and never
passed its final value by more than 0.198 %, and through the dip to 1.20 V it
stayed under 1.15 mV (fs_hot) before the ladder settled and never passed its
final value.

Final run
---------

``make crossed`` at commit d70e398, with the earlier reference amplifier: the ready
detector with its supply threshold, the reference amplifier with its 24 µA
output stage and 5.4 pF, the source array extracted from its layout, every
other block on its schematic, no mismatch. Every figure meets its row at every
crossing, and the reference loop keeps 63.3° or more.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference loop PM (``bias_loop``)
     - Buffer PM (``buffer_loop``)
     - Code-16 error (``buffer_loop``)
     - Trim step error (``trim_steps``)
     - Test-mode error (``testmode``)
     - Gate-line load (``gate_load``)
     - Start-up, worst ramp (``startup``)
     - Early output, worst ramp (``startup``)
     - Peak over final (``startup``)
   * - ss_hot
     - 73.9°
     - 83.0°
     - -0.023 mV
     - 0.049 %
     - 0.122 %
     - 17.2 pF
     - 5.02 µs
     - 0.61 mV
     - 0.66 %
   * - ff_cold
     - 65.8°
     - 79.3°
     - 0.035 mV
     - 0.051 %
     - 0.011 %
     - 18.4 pF
     - 5.56 µs
     - 0.63 mV
     - 0.59 %
   * - sf_cold
     - 72.5°
     - 81.8°
     - 0.043 mV
     - 0.026 %
     - 0.012 %
     - 18.5 pF
     - 7.53 µs
     - 0.70 mV
     - 0.63 %
   * - sf_hot
     - 74.9°
     - 81.2°
     - -0.077 mV
     - 0.039 %
     - 0.170 %
     - 17.1 pF
     - 4.12 µs
     - 0.58 mV
     - 0.66 %
   * - fs_cold
     - 63.3°
     - 81.8°
     - 0.032 mV
     - 0.027 %
     - 0.012 %
     - 18.4 pF
     - 6.29 µs
     - 0.65 mV
     - 0.61 %
   * - fs_hot
     - 70.6°
     - 81.2°
     - -0.073 mV
     - 0.039 %
     - 0.065 %
     - 17.1 pF
     - 3.96 µs
     - 1.38 mV
     - 0.66 %
   * - ss_low_res
     - 66.5°
     - 79.2°
     - 0.046 mV
     - 0.051 %
     - 0.010 %
     - 18.5 pF
     - 5.52 µs
     - 0.72 mV
     - 0.57 %
   * - ff_high_res
     - 73.5°
     - 83.0°
     - -0.098 mV
     - 0.049 %
     - 0.089 %
     - 17.0 pF
     - 5.32 µs
     - 1.45 mV
     - 0.87 %

The whole DAC at ss_hot and ff_cold, at the same commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - INL, load node (``linearity``)
     - 0.0028 LSB
     - 0.0010 LSB
   * - DNL, load node (``linearity``)
     - 0.0034 LSB
     - 0.0016 LSB
   * - Offset (``linearity``)
     - 0.049 mV
     - 0.030 mV
   * - Buffer's own fit (``linearity``)
     - 0.502 mV
     - 0.013 mV
   * - Gain error after trim (``gain``)
     - -0.019 %
     - 0.037 %
   * - Gain error, vref 0.564 V and 0.636 V (``gain``)
     - 0.059 %, 0.175 %
     - 0.192 %, 0.175 %
   * - Settling, 16 to 255 and back (``settling``)
     - 0.96 µs, 1.55 µs
     - 0.39 µs, 0.52 µs
   * - Overshoot (``settling``)
     - 0.0000 mV
     - 0.0018 mV
   * - Drain excursion (``settling``)
     - 49 mV
     - 62 mV

Nothing failed. ``make crossed`` took 47 minutes; the three ``gain`` runs at
ff_cold took about 20 minutes each, against 4 to 8 minutes elsewhere, which
was not looked into further.

The sections after this one are the record of the earlier forms, each at the
commit it names, with what they found.

The first runs below are ``make crossed`` at commit 4079374, with the source
array extracted from its layout and every other block on its schematic, no
mismatch. The test-mode runs were repeated at the same commit with the 1.2 µs hold of commit 74e3b51, for the
reason given under Test mode.

Block benches, first run
------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference loop PM (``bias_loop``)
     - Buffer PM (``buffer_loop``)
     - Code-16 error (``buffer_loop``)
     - Trim step error (``trim_steps``)
     - Test-mode error (``testmode``)
     - Gate-line load (``gate_load``)
   * - ss_hot
     - 69.8°
     - 83.0°
     - -0.023 mV
     - 0.049 %
     - 0.122 %
     - 17.2 pF
   * - ff_cold
     - 59.9°
     - 79.3°
     - 0.034 mV
     - 0.051 %
     - 0.011 %
     - 18.4 pF
   * - sf_cold
     - 65.5°
     - 81.8°
     - 0.042 mV
     - 0.026 %
     - 0.012 %
     - 18.5 pF
   * - sf_hot
     - 69.8°
     - 81.2°
     - -0.077 mV
     - 0.039 %
     - 0.170 %
     - 17.1 pF
   * - fs_cold
     - 59.2°
     - 81.8°
     - 0.031 mV
     - 0.026 %
     - 0.012 %
     - 18.4 pF
   * - fs_hot
     - 67.0°
     - 81.2°
     - -0.073 mV
     - 0.039 %
     - 0.065 %
     - 17.1 pF
   * - ss_low_res
     - 61.6°
     - 79.3°
     - 0.044 mV
     - 0.051 %
     - 0.010 %
     - 18.5 pF
   * - ff_high_res
     - 68.9°
     - 83.0°
     - -0.098 mV
     - 0.049 %
     - 0.089 %
     - 17.0 pF

Every row holds at every crossing. The reference loop kept the least margin
at the two cold crossings with fast NMOS (59.2° at fs_cold, 59.9° at ff_cold),
against the 55° limit and the 60° the design aims for. On the schematic array
the ff_cold margin was 64°, so the drawn array's wiring took about 4°. The
ready detector, added afterwards on ``vbp`` and the Kelvin tap, took another
0.5 to 0.8° (59.4° at ff_cold, 58.4° at fs_cold, ``signoff sim bias_loop`` at
commit e0860ef, before the change below).

Reference loop after re-compensation
------------------------------------

The Miller capacitor went from 7.2 to 8.0 pF at commit c3cb30f. It then went
to 5.4 pF, with the output stage at three times its current, at commit
daf772b, so that the ladder follows a slow supply ramp within 1 % (see the
start-up section). ``signoff sim bias_loop`` with the extracted array and the
ready detector, at every crossing and the three locked corners, at each:

.. list-table::
   :header-rows: 1

   * - Corner
     - PM, 8.0 pF (c3cb30f)
     - Crossover
     - PM, 5.4 pF, 24 µA (daf772b)
     - Crossover
   * - ss_hot
     - 72.6°
     - 0.23 MHz
     - 73.9°
     - 0.34 MHz
   * - ff_cold
     - 63.3°
     - 0.45 MHz
     - 65.8°
     - 0.69 MHz
   * - sf_cold
     - 68.6°
     - 0.36 MHz
     - 72.5°
     - 0.57 MHz
   * - sf_hot
     - 72.5°
     - 0.27 MHz
     - 74.9°
     - 0.41 MHz
   * - fs_cold
     - 62.5°
     - 0.37 MHz
     - 63.3°
     - 0.56 MHz
   * - fs_hot
     - 69.8°
     - 0.27 MHz
     - 70.6°
     - 0.40 MHz
   * - ss_low_res
     - 64.8°
     - 0.47 MHz
     - 66.5°
     - 0.73 MHz
   * - ff_high_res
     - 71.7°
     - 0.22 MHz
     - 73.5°
     - 0.33 MHz
   * - tt
     - 69.7°
     - 0.32 MHz
     - 72.0°
     - 0.49 MHz
   * - slow
     - 70.2°
     - 0.31 MHz
     - 73.1°
     - 0.48 MHz
   * - fast
     - 67.2°
     - 0.33 MHz
     - 68.4°
     - 0.50 MHz

Every crossing keeps 60° or more with either, 63.3° or more with the design.

Test mode
---------

The first test-mode runs at the crossings used a 0.3 µs hold and read the
one-unit source s18 1.14 % (ss_hot), 1.09 % (sf_hot), 3.21 % (fs_hot) and
2.93 % (ff_high_res) off, against the 1 % limit. The drawn array gives each
output about 0.5 pF of track and bus, which the one-unit source charges through
its switch's 5 µS, so the reading had not settled. With the hold at 1.2 µs
every crossing reads under 0.2 %, as the table shows.

Start-up with the ready detector
--------------------------------

``startup`` (code 128 from t = 0, a 1 µs and a 1 ms ramp) ran at every crossing
as the detector took its form. The ``startup_quiet`` row holds the output
within 2.34 mV of 0 V until the ladder has held within 1 % of its final value
for 2 µs (settled), and ``startup_overshoot`` holds its peak within 2 % of its
final value. The design's figures, at commit daf772b and again in the final
run at d70e398 (the same to every printed digit), are in the final run's table.

Every crossing meets both rows. Two earlier forms missed ``startup_quiet`` on
the 1 ms ramp, and the design notes give the causes:

- On the netlists of commit c3cb30f (no supply threshold, 8.0 pF), at
  fs_cold ``ready`` rose at 884.0 µs, while the loop was still regaining
  headroom at 1.43 V, and the ladder settled at 894.4 µs: 311.9 mV early, peak
  3.88 %. At ff_high_res the ladder ran 1.27 % high for the whole ramp and
  settled only at 1000.6 µs, after ``ready`` at 612.4 µs: 304.0 mV early,
  peak 1.31 %.
- On the netlists of commit a6533ad (supply threshold, 8.0 pF) fs_cold read
  0.05 mV, and ff_high_res still missed: ladder settled at 1000.6 µs,
  ``ready`` at 778.7 µs, 303.9 mV early, peak 1.29 %. Every other crossing
  met both rows there.

Whole DAC, first run
--------------------

These runs are from commit 4079374, before the ready detector and the
re-compensated reference loop; start-up with the detector is in the section
above. The
whole DAC ran at ss_hot, which had read the worst test-mode error, and at
ff_cold, the fast corner's crossing with the least reference-loop margin. fs_cold
has 0.7° less margin than ff_cold and was not run as a whole DAC.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - INL, load node (``linearity``)
     - 0.0024 LSB
     - 0.0019 LSB
   * - DNL, load node (``linearity``)
     - 0.0032 LSB
     - 0.0028 LSB
   * - Offset (``linearity``)
     - 0.078 mV
     - 0.033 mV
   * - Buffer's own fit (``linearity``)
     - 0.499 mV
     - 0.007 mV
   * - Gain error after trim (``gain``)
     - -0.022 %
     - 0.037 %
   * - Gain error, vref 0.564 V and 0.636 V (``gain``)
     - 0.056 %, 0.173 %
     - 0.191 %, 0.175 %
   * - Settling, 16 to 255 and back (``settling``)
     - 0.96 µs, 1.56 µs
     - 0.40 µs, 0.52 µs
   * - Overshoot (``settling``)
     - 0.014 mV
     - 0.115 mV
   * - Drain excursion (``settling``)
     - 54 mV
     - 65 mV
   * - Start-up, worst ramp (``startup``)
     - 3.5 µs
     - 4.2 µs

Nothing failed in the whole-DAC runs. The buffer's own fit at ss_hot, 0.5 mV
against the 1 mV row, is the largest figure relative to its limit. The falling
step at ss_hot settles in 1.56 µs, inside the 2 µs that the rising step is held
to.
