Verification runs outside CI
============================

CI runs the sign-off rows at tt, slow and fast. The runs below were made once,
outside CI, with the development benches in benches/dev, on the netlists named in
each section. They are a
record, not a gate, and they do not yet cover every crossing that the
specification's ranges allow. That list is open in signoff/pending.

Control-voltage amplifier
-------------------------

The amplifier became a single-stage OTA with its pole at VS3 (doc/architecture.rst,
"Control-voltage amplifier") in commit dc661b7. The core did not change, so its
layout and extraction are those of the runs below. The line bench with the core
extracted ran with ``signoff sim signoff/manrail.toml line --corner tt,slow,fast
--out build/rec/line_ext`` on that commit.

.. list-table:: 1 us line step at 5 mA, core extracted (run line_ext)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VOUT at 1.5 V and at 1.95 V (V)
     - 1.1982, 1.2015
     - 1.1992, 1.2027
     - 1.1965, 1.2010
   * - rise on the 1.5 to 1.95 V step (mV)
     - 114.0
     - 129.9
     - 116.2
   * - back within 2% after the rising step (us)
     - 2.37
     - 2.73
     - 2.12
   * - dip on the 1.95 to 1.5 V step (mV)
     - 150.2
     - 212.5
     - 129.2
   * - back within 2% after the falling step (us)
     - 2.30
     - 3.006
     - 1.91

The target of 3 us is met at tt and fast and missed by 6 ns at slow. There VOUT
dips to 0.990 V at the end of the falling ramp, is back at 1.10 V 0.6 us later
while the low-side window pulls VG, and then climbs at about 55 mV/us, because at
slow, 1.5 V and 5 mA VG already sits near the folded stage's floor (0.33 V at rest,
schematic probe run l9) and MP has little current to spare. With the Miller
amplifier the extracted core gave 192.5/172.6 mV up and 224.4/198.5 mV down at
tt/fast, back within 2% after 3.4/2.9 us (CI run of commit 285d507), and no value
at slow (VOUT at 1.43 V on the schematic, see below). The row line_step stays in
signoff/pending.

The sizing runs used copies of the netlists in a configuration kept outside the
project, with the line bench's nodes saved (runs lp0 to lq_L8 and l9 on the
schematic, failure records "Supply ramp through the Miller capacitor" and "Offset of
the single-stage amplifier"). On the schematic of commit dc661b7 (run l9 for the
probes, run fin_sch for ``signoff sim signoff/manrail.toml vset_loop iq --corner
tt,slow,fast --schematic``):

- vset_loop: 38.2/45.1/46.3 dB of DC gain, unity gain at 0.51/0.67/0.86 MHz and
  83.3/78.6/74.3 degrees at slow/tt/fast (Miller amplifier: 70 to 74 dB, 0.94 to
  1.94 MHz, 128 to 138 degrees).
- Ground current at 0.1 mA and tt: 33.85 uA (31.84 uA before). The tail now runs
  at 3 I0. The iq bench gives no value at slow and fast, because its load resistor
  moves with the corner's passives (89.5 and 111.4 uA); the row is judged at tt.
- Line step on the schematic: settles within 2.76/2.40/2.12 us (rising) and
  2.70/2.08/1.76 us (falling) at slow/tt/fast.
- Wake-up at ss, -40 C, 1.5 V (ss_rclow) with VS3 saved, in a copy of the tran
  bench (run vs3wake): with EN low VS3 sits at 0.19 V, and after EN it rises from
  1.2 us to 1.196 V at 3 us. VOUT is within 2% at about 3 us and READY rises at
  8.6 us.
- Mismatch, 16 seeds of the mismatch bench at tt (run mm_l9, ``signoff sim`` of the
  bench with 16 samples in the copy of the configuration): every seed regulates,
  VOUT - VREF from -12.1 to +7.7 mV with a standard deviation of 6.0 mV (3 sigma
  18.1 mV). The Miller amplifier gave -4.8 to +8.7 mV and 3 sigma 10.7 mV (extracted
  core, CI run of commit 1f4b526). Seed 6, the worst at 14.7 mV with the first OTA
  sizes (run mm_ota, stopped after nine seeds), is 10.3 mV here.

Second-version gate drive
-------------------------

The runs below are on the second-version core (doc/architecture.rst, "Gate drive"),
schematic unless a row says otherwise, with the netlist of commit 285d507 (the
devices have not changed since commit 3aab7ac). The sign-off benches ran through
``signoff sim signoff/manrail.toml tran dc iq shutdown loop line startup vset_loop
--schematic`` (run sch), the development decks through ``signoff sim
dev/manrail_dev.toml``. The sizing runs came from copies of the core and of the
mismatch_analog deck with the gate-drive nodes saved, kept outside the project;
the figures quoted from them are the ones in the failure records.

.. list-table:: Sign-off rows on the schematic (run sch)
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - undershoot (mV)
     - 111.4
     - 104.4
     - 121.4
   * - overshoot (mV)
     - 112.0
     - 105.6
     - 119.1
   * - crossings by more than 12 mV after the step, up and down
     - 1, 0
     - 1, 0
     - 1, 0
   * - rebound above the light level after the undershoot (mV)
     - 76.1
     - 60.5
     - 55.6
   * - recovery to 12 mV (us)
     - 1.50
     - 2.42
     - 1.23
   * - wake-up (us), READY margin (us)
     - 3.91, 4.24
     - 4.21, 3.94
     - 3.08, 5.07
   * - lowest VOUT during the wake-up (V)
     - -0.011
     - -0.010
     - -0.006
   * - settled VOUT, 0.1 and 5 mA, 1.5 and 1.95 V (V)
     - 1.2011 to 1.2020
     - 1.2009 to 1.2017
     - 1.2011 to 1.2022
   * - phase margin, least of 6 cases (deg)
     - 77.9 (0.1 mA, 200 pF)
     - 83.5 (0.1 mA, 200 pF)
     - 73.0 (0.1 mA, 200 pF)
   * - ground current at 0.1 mA (uA)
     - 31.9
     -
     -
   * - shutdown current (uA)
     -
     -
     - 0.90
   * - line step up and down at 5 mA (mV)
     - 190, 227
     - no value
     - 171, 192
   * - core alone, core_step undershoot (mV)
     - 111.3
     - 94.1
     - 131.7

The unity-gain frequency at 0.1 mA and 200 pF is 0.48, 0.42 and 0.56 MHz at tt,
slow and fast (0.51, 0.41 and 0.63 MHz at 5 mA), against 0.20, 0.16 and 0.24 MHz
for the first version's schematic in the same bench, run on a copy of its netlist
(commit 55caacc) in a configuration kept outside the project. The
control-voltage amplifier's pair keeps 0.26 V of VDS margin at slow and 1.5 V and
0.43 V at fast and 1.5 V (dc), and its phase margin is 128 to 138 degrees. At slow
the line bench gives no value: VOUT rises to 1.430 V on the rising step and is
at 1.210 V on average in the last us before the falling step, 6 us later (11.2 mV
peak to peak in that us, 1.205 V at the step), then dips to 0.984 V and is back at
1.1995 V at the end of the run.

Load edges (development deck edges, run edges)
   Undershoot and overshoot for gate edges of 100 ns, 1 us and 10 us: 107/52/40
   and 112/79/65 mV at tt, 98/40/38 and 106/68/54 mV at slow, 117/71/38 and
   119/97/75 mV at fast. No slower edge is worse than the 100 ns step.

Wake-up and steps with 20 pF (check_tran_20p, run t20)
   VOUT's lowest point during the wake-up is -0.016, -0.011 and -0.014 V at tt,
   slow and fast, wake-up 2.2, 4.3 and 2.9 us, READY margin 5.9, 3.9 and 5.3 us.
   The steps ring: the release overshoots 162/185/138 mV, dips 43/92/28 mV below
   its level and crosses it 6/10/2 times before settling in 2.0/3.1/1.0 us, and
   the 0.1 to 5 mA step (123/112/131 mV) crosses twice (see the failure record
   "Release at 20 pF still rings").

Mismatch, dc bench (``signoff sim signoff/manrail.toml mismatch --corner slow,fast``,
the CI seed, 16 samples a corner)
   On the extracted core (run mm_ext, commit 285d507) every seed regulates:
   -5.8 to +8.2 mV at slow (sigma 4.25 mV) and -4.5 to +8.9 mV at fast (sigma
   4.21 mV), and the row's statistic, the spread of the magnitudes, gives 10.9 mV
   at fast. An earlier run on the schematic (run mm_sf, netlist of commit f4ad4e7,
   with the DN comparison at three MUX copies) regulated on every seed too, -6.3 to
   +7.3 and -5.3 to +8.3 mV. The 32-seed runs were not run on the frozen netlist
   (section "Mismatch records, second version").

Overload and short on VOUT (development deck load_limit, extracted core, runs ll
at tt, slow and fast and llc at fast and -40 C)
   VOUT leaves the band at 79, 27, 117 and 119 mA, and a short draws 116, 44, 172
   and 167 mA from VIN with VOUT at 94, 37, 160 and 73 mV. Opening the last 0.1 mA
   lifts VOUT by 59, 56, 74 and 56 mV.

Operating points (development deck core_op, run op)
   The figures of the rest-state and hand-figure tables in doc/architecture.rst
   come from this deck at tt, slow and fast, at 9.9 us (0.1 mA) and 13.9 us
   (5 mA). MC1 carries 2.58, 1.80 and 3.54 uA with 28.1, 26.9 and 30.2 uS.

Ground current of each block (development deck iq_split, tt, 0.1 and 5 mA)
   Core 17.4 and 17.3 uA, bias generator 8.8 uA, amplifier 5.5 uA, 31.7 and
   31.6 uA in all.

Ground current at 5 mA, tt (run iq5_sch, schematic, netlist of commit dc661b7)
   ``make iq5_sch``, which runs ``signoff sim dev/manrail_dev.toml iq_split
   --corner tt --at iload=5m --schematic --out build/rec/iq5_sch -j 1``. With
   5.003 mA in the load and VOUT at 1.2007 V, the regulator without the sequencer
   draws 33.6 uA beyond the load: core 17.3 uA, bias generator 8.8 uA and the
   single-stage amplifier 7.5 uA, within the 50 uA budget for 5 mA at tt. The
   sign-off iq bench has a fixed 0.1 mA poly load and no load parameter,
   so it was not run at 5 mA, and this figure leaves out the sequencer (about
   0.2 uA at 0.1 mA, 31.9 uA from the iq bench in run sch against 31.7 uA from
   this deck). An earlier run into the same folder, on the netlist of commit
   2d4373b before the amplifier change, gave 31.6 uA with 5.5 uA in the
   amplifier.

Mismatch records, second version
--------------------------------

CI runs the dc bench under mismatch with 16 seeds at tt only (row vout_mismatch).
These records add the whole circuit under mismatch, with the sequencer, and the dc
bench at the two extreme corners, on the extracted core with the other blocks as
schematics. The decks are the sign-off benches benches/tran.sp and benches/dc.sp
with their own post steps, listed in dev/manrail_dev.toml as mismatch_tran and
mismatch_dc. Their rows record_mismatch_* hold 8 and 32 samples at slow and fast,
and they print only. The seeds are signoff's sample numbers from 1 (its default
seed), so the dc bench draws the sample numbers of CI's 16 at the other corners.
signoff prints these rows as "measured on the schematic", but the cells.spice of
every sample folder holds the core as extracted by Magic.

The records are made with ``make -k records-mismatch`` after ``make build``, on
the netlist of commit dc661b7 (the control-voltage amplifier as a single-stage
OTA). The target runs

.. code-block:: sh

   signoff sim dev/manrail_dev.toml mismatch_tran --corner slow,fast --out build/rec/mm_tran8 -j 3
   signoff sim dev/manrail_dev.toml mismatch_dc --corner slow,fast --out build/rec/mm_dc32 -j 3
   python3 -m manrail.records mismatch build/rec/mm_tran8 --samples 8
   python3 -m manrail.records mismatch build/rec/mm_dc32 --samples 32

and keeps each table in the run folder as records.rst, and
``make records-mismatch-sheet`` prints the datasheet's table. The module reads
the post printout (post.log) of each sample folder and stops on a missing sample,
a missing printout or a line it cannot parse. A seed whose post reports a measure
error is kept in the table with "no value" and listed under the table. signoff
writes the printouts only when the whole run has ended, so an interrupted run
leaves none.

Whole circuit, 8 seeds (run mm_tran8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tran bench wakes the regulator at 0.5 us, steps the load from 0.1 to 5 mA at
14 us and back at 24 us into 200 pF, and ends at 32 us. The error at 0.1 mA is
the settled level before the step less 1.2 V, which every seed prints. The
settled error is the largest of the three settled levels' distance from 1.2 V, so
a seed without a quiet level after the release prints none.

.. list-table:: Seeds of run mm_tran8 (extracted core)
   :header-rows: 1

   * - Corner
     - Seed
     - VOUT error at 0.1 mA (mV)
     - Settled VOUT error (mV)
     - Undershoot (mV)
     - Overshoot (mV)
     - Wake-up (us)
     - READY margin (us)
   * - slow
     - 1
     - +3.33
     - 3.33
     - 120.9
     - 110.8
     - 3.72
     - 4.43
   * - slow
     - 2
     - +9.52
     - 9.52
     - 115.0
     - 110.4
     - 4.17
     - 3.98
   * - slow
     - 3
     - -0.44
     - 0.83
     - 117.6
     - 104.6
     - 3.45
     - 4.70
   * - slow
     - 4
     - -8.13
     - 8.47
     - 109.1
     - 122.6
     - 4.40
     - 3.75
   * - slow
     - 5
     - -4.18
     - 4.56
     - 115.1
     - 110.4
     - 3.55
     - 4.60
   * - slow
     - 6
     - -18.57
     - no value
     - 112.3
     - 286.6
     - 3.85
     - 4.30
   * - slow
     - 7
     - -0.38
     - no value
     - 116.8
     - 125.9
     - 3.67
     - 4.48
   * - slow
     - 8
     - -1.30
     - no value
     - 113.8
     - 258.1
     - 3.86
     - 4.29
   * - fast
     - 1
     - +5.53
     - 5.53
     - 136.3
     - 121.1
     - 1.97
     - 6.18
   * - fast
     - 2
     - +11.05
     - 11.05
     - 132.5
     - 120.3
     - 1.75
     - 6.40
   * - fast
     - 3
     - +0.73
     - 0.73
     - 133.9
     - 113.4
     - 2.04
     - 6.11
   * - fast
     - 4
     - -5.28
     - 5.84
     - 126.3
     - 133.5
     - 1.79
     - 6.36
   * - fast
     - 5
     - -1.32
     - 1.93
     - 133.8
     - 121.8
     - 2.06
     - 6.10
   * - fast
     - 6
     - -14.44
     - 15.04
     - 125.9
     - 123.7
     - 2.05
     - 6.10
   * - fast
     - 7
     - +2.43
     - 2.43
     - 129.5
     - 134.5
     - 2.07
     - 6.08
   * - fast
     - 8
     - +1.53
     - 1.53
     - 126.0
     - 123.2
     - 2.02
     - 6.13

.. list-table:: Summary of run mm_tran8, sigma over the seeds (n - 1)
   :header-rows: 1

   * - Figure
     - Corner
     - Seeds
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Worst (seed)
   * - VOUT error at 0.1 mA (mV)
     - slow
     - 8
     - -2.52
     - 8.29
     - -27.40
     - +22.36
     - -18.57 (6)
   * - VOUT error at 0.1 mA (mV)
     - fast
     - 8
     - +0.03
     - 7.56
     - -22.64
     - +22.69
     - -14.44 (6)
   * - Settled VOUT error (mV)
     - slow
     - 5 (no value: 6, 7, 8)
     - 5.34
     - 3.61
     - -5.50
     - 16.18
     - 9.52 (2)
   * - Settled VOUT error (mV)
     - fast
     - 8
     - 5.51
     - 5.11
     - -9.81
     - 20.83
     - 15.04 (6)
   * - Undershoot (mV)
     - slow
     - 8
     - 115.1
     - 3.6
     - 104.4
     - 125.8
     - 120.9 (1)
   * - Undershoot (mV)
     - fast
     - 8
     - 130.5
     - 4.2
     - 118.1
     - 143.0
     - 136.3 (1)
   * - Overshoot (mV)
     - slow
     - 8
     - 153.7
     - 74.0
     - -68.2
     - 375.6
     - 286.6 (6)
   * - Overshoot (mV)
     - fast
     - 8
     - 124.0
     - 7.0
     - 103.0
     - 144.9
     - 134.5 (7)
   * - Wake-up (us)
     - slow
     - 8
     - 3.83
     - 0.32
     - 2.88
     - 4.79
     - 4.40 (4)
   * - Wake-up (us)
     - fast
     - 8
     - 1.97
     - 0.12
     - 1.60
     - 2.34
     - 2.07 (7)
   * - READY margin (us)
     - slow
     - 8
     - 4.32
     - 0.32
     - 3.37
     - 5.27
     - 3.75 (4)
   * - READY margin (us)
     - fast
     - 8
     - 6.18
     - 0.12
     - 5.81
     - 6.56
     - 6.08 (7)

Measure errors:

- slow, seed 6: vout_release_v: not settled between 30 and 32 us: 52.9 mV peak to peak (no Settled VOUT error)
- slow, seed 7: vout_release_v: not settled between 30 and 32 us: 9.2 mV peak to peak (no Settled VOUT error)
- slow, seed 8: vout_release_v: not settled between 30 and 32 us: 64.0 mV peak to peak (no Settled VOUT error)

At fast every seed regulates. The worst undershoot is seed 1's: VOUT dives from
1.2055 V to 1.069 V 51 ns after the 0.1 to 5 mA step, rebounds to 1.265 V 15 ns
later and is back within 12 mV of its level 0.10 us after the step. After the
release it peaks at 1.326 V and is back within 12 mV after 1.65 us. The largest
settled error is seed 6's, 1.1856 V at 0.1 mA and 1.1850 V at 5 mA, 15.0 mV low
but inside the 24 mV of the function row. The same sample number at slow settles
lowest too (1.1814 V). The error at 0.1 mA spreads with a sigma of 8.3 mV at slow
and 7.6 mV at fast, against 4.2 mV for the dc bench's 16 seeds at tt with the
Miller amplifier (CI run of commit 1f4b526), so its 3 sigma bound at slow
(-27.4 mV) lies beyond the 24 mV of the function row, although none of the eight
seeds does.

At slow, seeds 6 and 8 do not regulate after the release. VOUT overshoots to 1.30
and 1.31 V, falls back at the load's rate to 1.16 and 1.18 V at 24.34 us, and MP
then conducts in bursts of up to 2.1 mA, each of which lifts VOUT a little
further. VOUT passes 1.4 V at 26.2 and 26.5 us and stays between 1.39 and 1.47 V
in a limit cycle of about 210 and 240 ns, 53 and 64 mV peak to peak, until the run
ends 8 us after the release (1.446 and 1.436 V at 32 us). Seed 7 starts the same
way, but its bursts die out by 26.8 us. VOUT sits at 1.25 to 1.31 V until about
26 us, comes back down at the loop's pace, and is within 12 mV of 1.2 V from
29.7 us and at 1.1999 V at the end. The bench's quiet window (30 to 32 us) still
holds 9.2 mV peak to peak against its 8 mV, so seed 7 prints no settled error
either. All three regulate up to the release, seed 6 at 1.1814 V at 0.1 mA, the
lowest level of the run. The overshoot printed for seeds 6 and 8 (286.6 and
258.1 mV) is the top of the climb, not of the release itself.

So the record misses at slow, where 2 of the 8 seeds lose regulation after the
release and a third is back within 12 mV only about 6 us after it. This is a
design fault of the release at slow under mismatch, not of the bench. It is listed in signoff/pending
as mismatch_records. The waveforms are in the raw files of run mm_tran8
(slow_sample_6, slow_sample_7 and slow_sample_8), which save VOUT, EN, READY, the
load and VIN currents but none of the core's nodes.

Whole circuit on the netlist of commit 1f4b526 (interrupted)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same target ran first on the netlist of commit 1f4b526 (Miller amplifier),
as ``make -k records-mismatch RECORDS=build/rec/pre``, and was stopped when the
netlist was frozen at commit dc661b7. The eight slow seeds and fast seed 1 had
finished, and their figures were taken by the bench's own post step on their raw
files (``python3 -m manrail.measure tran --dir
build/rec/pre/mm_tran8/spec/mismatch_tran/slow_sample_N``).

Seeds 2, 3 and 4 at slow lost regulation after the release. VOUT overshot to
about 1.32 V, fell back at the load's rate to 1.19 V by 24.3 us, and then MP
conducted in bursts of up to 3 mA about every 0.3 us, each lifting VOUT a little
further. VOUT passed 1.4 V at 24.6, 27.4 and 25.4 us and stayed between 1.41 and
1.48 V in a limit cycle of about 220 ns with 46 to 60 mV peak to peak until the
end of the run, 8 us after the release. Their undershoot was 105 to 112 mV and
their levels before the release within 3.4 mV of 1.2 V. The other five slow seeds
regulated with a settled error of 1.3 to 6.2 mV, undershoot 110 to 123 mV,
overshoot 117 to 122 mV, wake-up 4.3 to 4.6 us and READY margin 3.5 to 3.9 us.
Fast seed 1 gave 2.5 mV, 127.4 mV, 132.4 mV, 3.14 us and 5.01 us. The sample
numbers are the same as in run mm_tran8, but the draws need not be, because the
amplifier's devices changed.

dc bench, 32 seeds (run mm_dc32)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Not run. The netlist was frozen at commit dc661b7 at about 09:50 UTC, and with the
machine's other work (load average 7 to 15 on 8 cores) a tran seed took 13 to 20
minutes at -j 3 against about 9 minutes on an idle core, and a dc seed 6 to 7
minutes. The 16 tran seeds, which came first, took until about 11:30 UTC, and the
64 dc seeds would have needed well over an hour more, past the close of these
records at 12:00 UTC. The dc run that the target starts after the tran run was
stopped at once, and so was a shorter run with 8 seeds a corner (``signoff sim
dev/manrail_dev.toml mismatch_dc --corner slow,fast --samples 8 --out
build/rec/mm_dc8 -j 2``, beside the last tran seed) after two slow seeds, because
it could not end in time either. The latest dc records at slow and fast are the
16-seed runs on the netlist of commit 285d507 (run mm_ext, section "Second-version
gate drive"), made before the amplifier became an OTA, whose offset now sets
VOUT's error directly. On the frozen netlist the settled levels of the tran seeds
above stand in for them at 0.1 and 5 mA.

Release under mismatch at tt
----------------------------

The release bench (benches/release.sp) applies the sequencer's settled levels to
the regulator without the sequencer, starts from the operating point, steps the
tran bench's load leg from 0.1 to 5.6 mA at 1 us and back at 9 us into 200 pF, and
ends at 17 us. Its drift is the largest distance of VOUT from the draw's own level
before the step, 4 to 8 us after the release, so the draw's offset stays out of
it. The row release_mismatch in signoff/manrail.toml holds it to 12 mV on the
first 100 draws at tt (signoff's default seed, samples 1 to 100), which CI runs. The
bench stops with an error unless VOUT lies between 1.1 and 1.3 V both before the
step and at 5 mA and the switched leg carries at least 4.9 mA, so that an
operating point in the bias generator's zero-current state cannot pass as a small
drift. The runs below were made before that check was added and all regulated
before the release.
With ``--at probe=1`` the bench also saves the gate-drive nodes (VG, NDB, DGD,
SGD, UPX, NUB, DNG, RP, NL, NH and NA).

.. code-block:: sh

   signoff sim signoff/manrail.toml release --corner tt --samples 100 --out build/rec/rel100_b03fcab -j 7
   signoff sim dev/manrail_dev.toml release --corner tt,slow,fast --at probe=1 --out build/rec/relx_fix -j 3

.. list-table:: Release bench, 100 draws at tt, extracted core
   :header-rows: 1

   * - Run
     - Netlist
     - Draws that lose regulation
     - Drift of the others (mV)
     - Undershoot (mV)
     - Overshoot (mV)
   * - rel100_b03fcab
     - commit b03fcab (MUXR at I0, MDBK 2.5 MUX copies)
     - 12 and 69: drift 561.9 and 560.1 mV, 0.35 and 0.31 mA from VIN
     - 0.016 to 2.08
     - 97.7 to 131.5
     - 108.8 to 132.5 (the 98 others)
   * - rel100_fix
     - MUXR at 3 I0, MDBK three MUX copies
     - none
     - at most 1.02
     - 107.7 to 137.2
     - 113.0 to 135.4

In rel100_b03fcab draw 12 lies between 1.195 and 1.478 V from 9 to 11 us, 1.398 and
1.704 V to 13 us, 1.612 and 1.757 V to 15 us and 1.701 and 1.757 V to 17 us, and
draw 69 between 1.188 and 1.421, 1.355 and 1.553, 1.478 and 1.689, and 1.614 and
1.748 V. Run rel100_fix was made with an earlier copy of the deck that ran to
20 us and printed the worst distance from 1.2 V from 15 us on; its drift was read
from the raw files over the row's window. The sign-off figure of the row is in
the README.

The nominal core at the three corners (release bench with probe=1, runs
relx_b03fcab and relx_fix, extracted core) shows the same trigger without
mismatch. NDB fires after the release as many times as the table gives, each time
pulling VG below its light-load level, and VOUT then rises a second time.

.. list-table:: Nominal release, extracted core (tt / slow / fast)
   :header-rows: 1

   * - Netlist
     - Undershoot (mV)
     - Overshoot (mV)
     - NDB firings after the release
     - Second rise (mV)
     - Back within 12 mV after the release (us)
   * - commit b03fcab
     - 115.3 / 109.5 / 123.9
     - 119.1 / 115.1 / 124.1
     - 2 / 5 / 1
     - 103.8 / 107.3 / 82.5
     - 2.52 / 3.24 / 1.85
   * - MUXR at 3 I0, MDBK three MUX copies
     - 118.3 / 112.7 / 127.6
     - 122.9 / 117.2 / 129.8
     - 1 / 2 / 1
     - 80.9 / 98.4 / 9.3
     - 1.87 / 1.96 / 0.30

The same bench at slow and fast, 100 draws each (run rel100_sf), shows where the
fix ends. At fast every draw regulates, with the drift at most 0.10 mV, undershoot
109.8 to 147.8 mV (draw 73) and overshoot 120.1 to 142.4 mV. At slow draws 17 and
84 lose regulation after the release and settle into a limit cycle of about 0.2 us
between 1.40 and 1.47 V and between 1.42 and 1.48 V, drawing up to 0.20 mA from
VIN, and draws 45 and 86 fall back from 1.33 and 1.35 V so slowly that they are
26.4 and 45.2 mV off 4 us after the release and back within 12 mV only after 5 to
7 us. Draw 11 is 9.6 mV off. Undershoot there is 98.7 to 131.8 mV.

.. code-block:: sh

   signoff sim dev/manrail_dev.toml release --corner slow,fast --samples 100 --out build/rec/rel100_sf -j 8

A firing is counted where NDB passes 0.3 V after 9.15 us. The second rise is the
highest point of VOUT within 2 us after its first minimum following the release
peak, taken from the raw files. The attempts that led to this sizing are in
doc/failures.rst, "Release under mismatch at tt". The whole-circuit seeds of
mm_tran8 were not run again on this netlist. The crossing at slow and 1.95 V now
regulates after the release (section "Edges, crossings and 20 pF, second
version").

Load step at slow, 85 C, 1.95 V
--------------------------------

The row undershoot_slow_hot in signoff/manrail.toml runs the release bench at the
slow corner (ss, passives high) with 85 C and VIN 1.95 V, a crossing of the stated
ranges that no record had run. The bench takes the switched leg's length and the
largest time step as parameters. At 18 um the leg carries 5 mA there (row
undershoot_slow_hot_load), where the tran bench's 20 um leg carries less than the
bench's 4.9 mA. With 0.5 ns steps the dip, which lasts about 10 ns, is resolved.
The runs below are on the extracted core unless marked, kept outside the project
under the names given.

.. code-block:: sh

   signoff sim dev/manrail_dev.toml release --corner slow --samples 0 --at temp=85 --at vdd=1.95 --at leg_l=18 --at tmax=0.5n --at probe=1 -j 1

.. list-table:: The step at slow, 85 C, 1.95 V, release bench, 18 um leg
   :header-rows: 1

   * - Run
     - Netlist
     - Largest step
     - Undershoot (mV)
   * - hot_3e68500, hotp_3e68500
     - commit 3e68500 (MLD:MDB 8/1 and 16/1, MDBK three MUX copies)
     - 0.5 ns
     - 151.5
   * - hot_3e68500_2ns
     - the same
     - 2 ns
     - 143.9
   * - hots
     - the same, schematic core
     - 0.5 ns
     - 141.2
   * - hotp_b03fcab
     - commit b03fcab (MUXR at I0, MDBK 2.5 MUX copies)
     - 0.5 ns
     - 147.8

The row is missed by 1.5 mV and stays in the pending list. Its cause and the
attempts against it are in doc/failures.rst, "Undershoot at slow, 85 C, 1.95 V".
At the tt, slow and fast corners the release bench with 0.5 ns steps reads 125.8,
119.2 and 134.1 mV on the same netlist (run fine_3e68500), against 124.2, 116.4
and 133.0 mV from the tran bench with its 2 ns steps in CI. The two benches differ
only in the sequencer, so the undershoot row likely reads the dip 1 to 3 mV short.

Edges, crossings and 20 pF, second version
------------------------------------------

These records are on the netlist of commit 4f26179, the circuit of commit d596ce4
(MUXR at 3 I0, MDBK three MUX copies), with the core extracted. The development configuration
names the drawn core's layout, so signoff extracts it for every run, and the bias
generator, the amplifier and the sequencer come from their netlists, as in CI.
``make records-edges`` runs every record below, three at a time (seven for
these records), each with
``signoff sim dev/manrail_dev.toml ... -j 1`` into its own folder under build/rec
and its log beside it. It then writes the figures of every folder to
build/rec/records_edges.txt (``python3 -m manrail.runfigures``) and draws
doc/img/sheet_edges.png (``make plot-edges``).

.. list-table::
   :header-rows: 1

   * - Run folder
     - Benches and case
   * - build/rec/edges
     - edges, ``--corner tt,slow,fast``
   * - build/rec/t20
     - check_tran_20p, ``--corner tt,slow,fast``
   * - build/rec/x_slow_hot
     - tran and core_step, ``--corner slow --at temp=85``
   * - build/rec/x_slow_hot_leg
     - tran_leg and core_step_leg, ``--corner slow --at temp=85 --at leg_l=17``
   * - build/rec/x_slow_hot_1v95
     - tran_leg and core_step_leg, ``--corner slow --at temp=85 --at vdd=1.95 --at leg_l=18``
   * - build/rec/x_fast_cold
     - tran and core_step, ``--corner fast --at temp=-40``
   * - build/rec/x_fast_1v5
     - tran and core_step, ``--corner fast --at vdd=1.5``
   * - build/rec/x_slow_1v95
     - tran and core_step, ``--corner slow --at vdd=1.95``
   * - build/rec/x_ss_rclow
     - tran and core_step, ``--corner ss_rclow``
   * - build/rec/x_ff_rchigh
     - tran and core_step, ``--corner ff_rchigh``
   * - build/rec/x_ff_rchigh_leg
     - tran_leg and core_step_leg, ``--corner ff_rchigh --at leg_l=18``

Load edges (run edges)
~~~~~~~~~~~~~~~~~~~~~~

benches/dev/edges.sp steps the load from 0.1 to 5 mA and back with gate edges of
100 ns, 1 us and 10 us, regulator without the sequencer, 200 pF. The figures are
measured from the level settled before each step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot 100 ns, 1 us, 10 us (mV)
     - Overshoot 100 ns, 1 us, 10 us (mV)
   * - tt
     - 118.3, 76.5, 44.2
     - 123.3, 98.4, 70.6
   * - slow
     - 111.6, 54.5, 42.7
     - 117.6, 85.0, 57.5
   * - fast
     - 127.6, 101.8, 41.1
     - 130.4, 118.3, 83.4

No slower edge is worse than the 100 ns step at any corner, so the row slow_edge
is met on the extracted core. The largest figure on a slow edge is the 1 us
release at fast (118.3 mV, 12 mV under the 100 ns one). On the netlist of commit
dc661b7, before MUXR went to 3 I0, the 1 us steps were 12 to 30 mV smaller
(undershoot 52.3, 43.0 and 71.5 mV, overshoot 80.7, 71.1 and 99.2 mV at tt, slow
and fast) and the 10 us steps the same within 0.1 mV. The earlier core of
section "Drawn core, second pass" overshot 168.3 mV on the 1 us release at fast
(run edges2_fast).

Wake-up and steps with 20 pF (run t20)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/dev/check_tran_20p.sp is the tran bench with 20 pF in place of 200 pF,
measured by the tran bench's own code. It no longer saves the currents of MUBS and
MDBS, because the extracted core renumbers its devices and ngspice then writes no
raw file.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lowest VOUT in the wake-up (V, at least -0.1)
     - -0.015
     - -0.010
     - -0.016
   * - wake-up (us, at most 10)
     - 2.17
     - 3.72
     - 1.73
   * - READY margin (us, at least 0)
     - 5.98
     - 4.43
     - 6.42
   * - undershoot, 0.1 to 5 mA (mV)
     - 136.1
     - 122.1
     - 143.3
   * - overshoot, 5 to 0.1 mA (mV)
     - 137.5
     - 122.1
     - 150.3
   * - dip below the level after the overshoot (mV)
     - 56.0
     - 46.4
     - 27.1
   * - crossings by more than 12 mV, up and down
     - 2, 2
     - 2, 2
     - 2, 2
   * - recovery to 12 mV, up and down (us)
     - 0.35, 1.96
     - 0.53, 0.91
     - 0.47, 1.32

The wake-up is met at every corner, so the row wake_small_load has left the
pending list. After the release VOUT peaks 0.06 to 0.08 us after the load leg's
gate starts to fall, dips once below its level (by 56, 46 and 27 mV at tt, slow
and fast), rises a second time to 135, 110 and 83 mV over its level within
0.2 us of the release and then sinks back. It is still 50, 19 and 46 mV high at
24.5 us and back within 12 mV after 1.96, 0.91 and 1.32 us. At fast the first
peak is 150.3 mV, 0.3 mV over the 150 mV that the overshoot row sets for 200 pF.
The row crossings_20p stays open with these figures.

On the netlist of commit dc661b7, before MUXR went to 3 I0, the release rang:
VOUT overshot 440.7, 332.0 and 143.3 mV, swung between about 0.9 and 1.6 V with a
period of about 0.12 us at tt and slow, crossed its level 12, 8 and 2 times and
was back within 12 mV after 3.66, 3.45 and 1.03 us. The schematic (run t20,
netlist of commit 285d507) overshot 162, 185 and 138 mV and crossed its level 6,
10 and 2 times. The gain stages' nodes were not probed in these runs.

Whole circuit and core at the crossings (runs x_*)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossings are those of the bias and the amplifier (section "Crossings of the
bias and the amplifier"). ``--at`` replaces the corner's temperature or supply and
keeps its process and passives, so slow at 85 C is ss, 1.5 V and high passives at
85 C, and fast at 1.5 V is ff, low passives and 85 C. ss_rclow (ss, 1.5 V, -40 C)
and ff_rchigh (ff, 1.95 V, 85 C) swap the passives against the transistors. The
tran bench gives every row but the last, which is core_step, the core alone with
its bias from bench mirrors. Step figures are from the 0.1 to 5 mA step and the
release of the tran bench with 200 pF.

The sign-off benches' switched leg (res_generic_po, 5 by 20 um) draws 4.42 mA at
slow and 85 C and 4.64 mA at ff_rchigh, where the resistor is high and hot, and
core_step stops there with its own error (the switched leg draws less than
4.9 mA). tran_leg and core_step_leg are copies of the two benches with the leg's
length as a parameter. With 17 um at slow and 85 C and 18 um at ff_rchigh they
draw about 5.1 mA, and with 18 um at slow, 85 C and 1.95 V 5.04 mA. At their
default of 20 um they are the sign-off benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 85 C
     - slow, 85 C, 17 um leg
     - slow, 85 C, 1.95 V, 18 um leg
     - fast, -40 C
     - fast, 1.5 V
     - slow, 1.95 V
     - ss_rclow
     - ff_rchigh
     - ff_rchigh, 18 um leg
   * - switched leg (mA)
     - 4.42
     - 5.07
     - 5.04
     - 7.01
     - 5.75
     - 5.23
     - 6.45
     - 4.64
     - 5.11
   * - undershoot (mV, at most 150)
     - 137.2
     - 138.0
     - 149.9
     - 107.6
     - 123.8
     - 123.3
     - 106.4
     - 144.3
     - 145.9
   * - overshoot (mV, at most 150)
     - 136.1
     - 138.0
     - 143.1
     - 114.2
     - 125.7
     - 122.2
     - 107.4
     - 137.0
     - 139.5
   * - crossings by more than 12 mV, up and down
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 1
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - recovery to 12 mV, up and down (us)
     - 0.30, 1.99
     - 0.34, 1.94
     - 0.05, 0.93
     - 0.06, 1.42
     - 0.07, 0.78
     - 0.05, 3.78
     - 0.14, 1.14
     - 0.24, 2.62
     - 0.24, 2.76
   * - rebound after the undershoot (mV)
     - 86.2
     - 80.1
     - 132.4
     - 84.3
     - 23.1
     - 122.7
     - 61.8
     - 72.6
     - 71.1
   * - wake-up (us, at most 10)
     - 3.05
     - 3.05
     - 2.20
     - 1.72
     - 2.25
     - 2.46
     - 2.47
     - 2.18
     - 2.18
   * - READY margin (us, at least 0)
     - 5.10
     - 5.10
     - 5.95
     - 6.43
     - 5.90
     - 5.69
     - 5.68
     - 5.97
     - 5.97
   * - lowest VOUT in the wake-up (V)
     - -0.006
     - -0.006
     - -0.010
     - -0.013
     - -0.003
     - -0.013
     - -0.008
     - -0.006
     - -0.006
   * - settled error (mV, at most 24)
     - 0.6
     - 0.6
     - 3.6
     - 0.4
     - 3.5
     - 2.2
     - 1.1
     - 1.6
     - 1.6
   * - core_step undershoot (mV), switched leg (mA)
     - no value
     - 140.7, 5.08
     - 140.8, 5.03
     - 105.2, 7.03
     - 138.7, 5.77
     - 104.7, 5.23
     - 101.9, 6.46
     - no value
     - 149.6, 5.11

On the tran bench every crossing meets the undershoot, overshoot, wake-up and
READY rows, and core_step meets the undershoot row. Two margins are thinner than
the 1 to 3 mV by which the 2 ns largest step of these benches reads the dip short
(section "Load step at slow, 85 C, 1.95 V"): 149.9 mV at slow, 85 C, 1.95 V with
the 18 um leg, which the release bench with 0.5 ns steps reads as 151.5 mV (row
undershoot_slow_hot), and 149.6 mV on core_step_leg at ff_rchigh, which was not
run with finer steps. The row crossings stays open for these two. After the
release VOUT crosses its level by more than 12 mV at most once (fast at 1.5 V,
where it dips 25.6 mV below its level) and comes back within 12 mV after 0.8 to
2.8 us, except at slow and 1.95 V.

At slow and 1.95 V VOUT now regulates after the release (run x_slow_1v95), after
a decaying sawtooth of about 0.3 us period. It peaks 120.9, 122.2, 113.6 and
96.9 mV over its level at 24.08, 24.39, 24.70 and 25.05 us (the load leg's gate
starts to fall at 24.0 us), falling at the load's 0.5 V/us between the peaks to
9.0 mV under its level, then 23.4 and 40.9 mV over it. After the last peak it
sinks at about 13 mV/us, so it is still 37 mV high at 26 us and back within
12 mV only at 27.85 us, 3.8 us after the release. It then settles 2.2 mV off its
level. The step up there is 123.3 mV and
core_step 104.7 mV.

On the netlist of commit dc661b7, before MUXR went to 3 I0, VOUT did not come
back after this release: it climbed in a sawtooth of about 0.23 us period from
1.35 V to 1.89 V within 7 us and stayed between 1.83 and 1.89 V until the run
ended, drawing 0.4 to 0.7 mA from VIN at a 0.1 mA load. The other crossings
there met the rows with the least margin at ff_rchigh (143.2 mV with the 18 um
leg, 146.5 mV on core_step_leg), so MUXR at 3 I0 and MDBK at three copies add
2.7 and 3.1 mV there.

In the first pass of the target on the netlist of commit dc661b7 signoff did not judge the function rows at slow
and 85 C and at fast and -40 C, because a settled error below 1 mV looked to it
like a figure without its unit prefix. The development configuration's tran bench
lacked the as_printed key that signoff/manrail.toml gives it. With the key set
for tran, tran_leg and check_tran_20p, the two folders were run again with
``make rec-x_slow_hot rec-x_fast_cold``, which gave the same figures and met the
function rows (0.55 and 0.40 mV against 24 mV).

Before the netlist of commit dc661b7
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same target ran once on the netlist of commit 1f4b526 (the core of commit
285d507 with the earlier control-voltage amplifier), without the ff_rchigh leg
run. Its folders were moved to build/rec/pre_1f4b526. The edges and the step
figures at the crossings were within 2 mV of those above, and the wake-up took
longer (3.34 us at fast and -40 C, 6.00 us at slow and 1.95 V). At slow and
1.95 V the release ran away in the same way (overshoot 701.6 mV, 152 mV peak to
peak from 30 to 32 us), so the new amplifier has not changed it. With 20 pF the
release overshot 451.4, 363.4 and 143.8 mV at tt, slow and fast.

Control-voltage amplifier
-------------------------

Amplifier alone (benches/dev/vset_tb.sp) with a 40 um MC1 and MC3 stand-in,
first-cut netlist, which is the current one.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase margin (deg)
     - VS3 error (mV)
     - Pair VDS margin (V)
   * - tt, 1.8 V
     - 80.3
     - +0.018
     - 0.663
   * - slow, 1.5 V
     - 95.1
     - +0.015
     - 0.243
   * - fast, 1.95 V
     - 68.8
     - +0.048
     - 0.929
   * - fast, 1.5 V (crossing)
     - 68.0
     - -0.049
     - 0.476

Core supply crossings
---------------------

Core with stand-ins for the bias and the amplifier (benches/dev/core_tb.sp), on
the second-pass core.

.. list-table::
   :header-rows: 1

   * - Case
     - Undershoot (mV)
     - Overshoot (mV)
     - Settled VOUT at 0.1 and 5 mA (V)
   * - tt, 1.5 V
     - 121
     - 128
     - 1.197, 1.195
   * - tt, 1.95 V
     - 110
     - 130
     - 1.198, 1.196
   * - slow, 1.95 V
     - 124
     - 145
     - 1.199, 1.197
   * - fast, 1.5 V
     - 107
     - 124
     - 1.189, 1.185

Bias generator at VIN and temperature crossings
-----------------------------------------------

benches/startup.sp on the bias generator with the trip loop, run at supplies and
temperatures besides the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Case
     - Lowest ratio
     - IFIX (uA)
     - Block current (uA)
   * - tt, 1.5 V
     - 0.623
     - 1.070
     - 3.70
   * - tt, 1.95 V
     - 0.751
     - 0.962
     - 3.23
   * - slow, 1.8 V
     - 0.812
     - 0.618
     - 2.11
   * - slow, 1.95 V
     - 0.886
     - 0.587
     - 1.98
   * - fast, 1.5 V
     - 0.559
     - 1.502
     - 5.14
   * - fast, 1.8 V
     - 0.618
     - 1.417
     - 4.78
   * - slow, 1.5 V, 85 C
     - 0.709
     - 0.982
     - 3.38
   * - slow, 1.95 V, 85 C
     - 0.849
     - 0.879
     - 2.94
   * - fast, 1.5 V, -40 C
     - 0.539
     - 1.156
     - 4.02
   * - fast, 1.95 V, -40 C
     - 0.658
     - 1.041
     - 3.50

The start-up turned off in every case. Four mismatch seeds at fast, 1.5 V and
-40 C gave 0.48 to 0.60, one seed below 0.5.

Review cases on the whole circuit
---------------------------------

Runs of benches/dev/check_*.sp, whole circuit with the sequencer as kit cells,
made while the core was being reworked. The netlist each used is named. The 5 mA
wake-up came from check_wake_heavy.sp, now ``check_wake --at iload=5m``, and the
dc case from check_dc.sp (see "How the runs are made").

.. list-table::
   :header-rows: 1

   * - Case
     - Netlist
     - Result
   * - Loop break with CM on VSNS, tt, 5 mA, 20 pF
     - altered copy of the second-pass core
     - 99 degrees at a 308 MHz crossover, against 113 degrees at 0.2 MHz with CM
       on VOUT. The 0.1 mA step at that point is monotonic on both.
   * - Boost ended by the count alone
     - altered copy of the second-pass core
     - peak VOUT 1.95 V at fast and 1.50 V at slow, still there when READY rose,
       against 1.45 V and 1.23 V with the replica.
   * - Wake-up at fast with 5 mA from time zero
     - current core
     - peak 1.31 V, in band 4.3 us after EN, UP stage at its idle leakage. The
       boost node re-asserts for 44 ns while START is high.
   * - 0.1 to 5 mA and back at fast and tt with 20 pF
     - current core
     - undershoot 138 and 131 mV, overshoot 183 and 163 mV, one firing of each
       stage, 7 and 13 mV peak to peak 2 to 4 us after the release. The
       second-pass core had a limit cycle here.
   * - dc at fast, 85 C, 1.95 V, 0.1 mA, 16 mismatch seeds
     - mostly the second-pass core
     - mean 1.184 V, sigma 10.5 mV, four seeds below 1.176 V, none above
       1.224 V, all settled.

How the runs are made
---------------------

Every deck runs through ``signoff sim``. The sign-off benches and the decks in
benches/dev are listed in the development configuration dev/manrail_dev.toml,
which adds the crossing corners (ss with low passives, ff with high passives, sf
and fs) to the three sign-off corners. Temperature and supply crossings use
``--at``, for example::

    signoff sim dev/manrail_dev.toml tran --corner slow --at temp=85 --out build/work/tran_slow_hot

Runs made before this configuration existed used a standalone runner with the same
model header, now removed.

Decks that differed only in a time, a load or the nodes they save are now one deck
each, with ``.param`` defaults that ``--at`` overrides. The records below that name
an earlier deck are reproduced with the deck and parameters of this table.

.. list-table::
   :header-rows: 1

   * - Earlier deck
     - Deck now
     - Parameters
   * - vin_ramp_10us_en_low.sp
     - vin_ramp.sp
     - none (ramp=10u, en_vin=0)
   * - vin_ramp_10us_en_vin.sp
     - vin_ramp.sp
     - ``--at en_vin=1``
   * - vin_ramp_100us_en_low.sp
     - vin_ramp.sp
     - ``--at ramp=100u``
   * - vin_ramp_100us_en_vin.sp
     - vin_ramp.sp
     - ``--at ramp=100u --at en_vin=1``
   * - check_dc.sp
     - check_dc.sp
     - none (iload=100u, probe=0)
   * - check_dc_probe.sp
     - check_dc.sp
     - ``--at probe=1 --schematic``
   * - check_wake.sp
     - check_wake.sp
     - none (stop=12u, iload=0), ``--schematic``
   * - check_wake_long.sp
     - check_wake.sp
     - ``--at stop=40u --schematic``
   * - check_wake_heavy.sp
     - check_wake.sp
     - ``--at iload=5m --schematic``

check_wake saves the core's device currents, so it needs ``--schematic`` now
that the core has a layout, as does check_dc with probe=1. In the heavy case the
5 mA resistor (240 ohm) now sits beside the static leg of the domain load, which
the earlier deck left out, so the load is about 0.1 mA higher. vin_ramp drives EN
from a behavioural source at 0 V or at VIN through the same 1 kohm, and runs for
at least 20 us and at least 4 us past the end of the ramp (20 us for 10 us, 104 us
for 100 us, as before).

Each new deck was run at tt beside the deck it replaced, on the netlist of commit
2d4373b, with the same command otherwise.

.. list-table::
   :header-rows: 1

   * - Case, source
     - Earlier deck (run)
     - New deck (run)
   * - vin_ramp, EN low, extracted
     - peak 0.1474 V, 0.5477 uA at the end (old_vin10_low_tt)
     - peak 0.1474 V, 0.5479 uA at the end (final_vin10_low_tt)
   * - vin_ramp, EN tied to VIN, extracted
     - READY 12.451 us, 1.2099 V at READY, margin 0.689 us, peak 1.4669 V
       (old_vin10_vin_tt)
     - READY 12.451 us, 1.2099 V at READY, margin 0.689 us, peak 1.4669 V
       (final_vin10_vin_tt)
   * - check_dc, extracted
     - pair VDS margin 0.66277 V, VOUT 1.20183 V at 20 us (old_dc_tt)
     - the same, VOUT equal at every time point (new_dc_tt)
   * - check_dc probe=1, schematic
     - pair VDS margin 0.66277 V, VOUT 1.20183 V, VS3 1.19999 V
       (old_dc_probe_tt_sch)
     - the same, every saved node equal at every time point
       (new_dc_probe_tt_sch)
   * - check_wake, schematic
     - peak 1.2282 V, lowest -0.0107 V, in 2% 3.924 us and READY 8.151 us after
       EN, 1.20184 V at the end (old_wake_tt_sch)
     - the same, VOUT within 9 uV of the earlier run throughout
       (new_wake_tt_sch)
   * - check_wake iload=5m, schematic
     - 5.006 mA, peak 1.2236 V, in 2% 2.319 us after EN, 1.20140 V at the end
       (old_wake_heavy_tt_sch)
     - 5.100 mA, peak 1.2235 V, in 2% 2.318 us after EN, 1.20139 V at the end
       (new_wake_heavy_tt_sch)

The check_dc and check_wake figures are read from their raw files. The VIN current
at the end of the EN-low ramp moved by 0.2 nA because EN now comes from a
behavioural source in place of a 0 V source, and the check_wake runs differ by
microvolts because the new deck adds a 1 Tohm resistor for iload=0 and senses the
whole load. The first-version records of the VIN ramps (see "VIN ramps, whole
circuit") were made on older netlists, so the same deck gives other figures on
the current one. With EN tied to VIN, READY rises at 12.45 us as in the
first-version record at tt, while with EN low the peak is now 0.147 V against
0.064 V then.

Core with the window drive
--------------------------

Mismatch at fast before the fix
   ``signoff sim dev/manrail_dev.toml check_dc_probe --corner fast --at iload=100u
   --samples 16 --out build/work/core/probe_fast_mc2 -j 3``, core of commit
   1189b52, 85 C, 1.95 V, 0.1 mA. Nominal (run probe_fast_nom): VOUT 1.1940 V,
   MUBS 70 nA, MC1 1.306 uA against MC3 1.366 uA. Over 16 seeds: mean 1.1912 V,
   sigma 11.3 mV, lowest 1.1571 V (MUBS 482 nA), highest 1.2062 V, one seed below
   1.176 V. check_dc_probe.sp is now ``check_dc --at probe=1``, which needs
   ``--schematic`` on the drawn core.

Mismatch at fast after the fix
   ``signoff sim dev/manrail_dev.toml check_dc_probe --corner fast --at iload=100u
   --samples 16 --out build/work/core/f_mc_fast_100u -j 2``, core of commit
   d045576. Over 16 seeds: mean 1.2082 V, sigma 4.9 mV, lowest 1.1966 V, highest
   1.2176 V, every seed inside 1.176 to 1.224 V. MUBS carried under 0.1 nA on
   every seed (40 to 482 nA before). The mean sits 8 mV high, because the 2 um
   MUPR and MUP1 left the UP idle current about 0.1 to 0.2 uA below the DN path's
   at fast, and the amplifier offset stayed within -4 to +6 mV.

Sign-off benches on the final netlist
   Core of commit d045576, bias of commit ec9cadf and later, ``signoff sim
   signoff/manrail.toml BENCH --corner X --out build/work/core/f_BENCH_X -j 1``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - undershoot_mv (limit 150)
        - 125.1
        - 141.8
        - 125.6
      * - overshoot_mv (limit 150)
        - 122.6
        - 124.6
        - 139.8
      * - recovery_us (stretch 1)
        - 1.96
        - 2.26
        - 2.03
      * - settled_error_mv (limit 24)
        - 4.8
        - 3.0
        - 5.6
      * - wake_us (limit 10 at slow)
        - 5.11
        - 6.44
        - 3.97
      * - ready_margin_us (at least 0)
        - 3.04
        - 1.71
        - 4.18
      * - wake_peak_v
        - 1.268
        - 1.237
        - 1.282
      * - wake_min_v
        - -0.026
        - -0.042
        - -0.012
      * - line_up_peak_mv
        - 237.1
        - 279.0
        - 184.7
      * - line_up_settle_us
        - 3.05
        - 3.60
        - 2.65
      * - line_down_dip_mv
        - 260.2
        - 337 (read from the waveform, from 1.212 to 0.875 V)
        - 203.3
      * - line_down_settle_us
        - 3.43
        - not in band by the end of the run, 6 us after the step (1.177 V)
        - 2.98

   Ground current at tt and 0.1 mA (run f_iq_tt): 31.0 uA at a 100.4 uA load
   (21.8 uA before). The window drive adds about 5 I0 (MWL, MWH, MC3W's 2 I0 and
   the half-I0 source) and the bias floor its trip loop.

   Phase margin (loop bench, 0.1 and 5 mA, 20, 60 and 200 pF): 100.3 to 109.3 deg
   at tt, 101.5 to 107.1 deg at slow, 97.8 to 110.0 deg at fast (runs f_loop_tt,
   f_loop_slow, f_loop_fast). Shutdown at fast: 1.57 uA (f_shutdown_fast). dc
   bench (VIN 1.5 and 1.95 V, 0.1 and 5 mA, nominal devices): 1.2017 to 1.2050 V
   at tt, 1.2011 to 1.2041 V at slow, 1.2013 to 1.2055 V at fast (f_dc_tt,
   f_dc_slow, f_dc_fast).

Load edges without the sequencer
   ``signoff sim dev/manrail_dev.toml edges --corner X --out
   build/work/core/f_edges_X -j 1``, 0.1 to 5 mA and back with gate edges of
   100 ns, 1 us and 10 us.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Undershoot 100 ns, 1 us, 10 us (mV)
        - Overshoot 100 ns, 1 us, 10 us (mV)
      * - tt
        - 124.2, 60.3, 48.0
        - 122.1, 141.7, 63.2
      * - slow
        - 141.6, 52.1, 42.9
        - 124.7, 114.8, 55.0
      * - fast
        - 122.0, 72.3, 50.2
        - 139.6, 168.9, 69.6

   The 1 us release overshoots more than the 100 ns one at tt (141.7 mV) and at
   fast (168.9 mV, over the 150 mV target), so a slower edge is the worse case for
   the overshoot. The 1 us fall of the load is too slow for the UP class-B stage
   (1 pF, high-pass near 36 ns) and too fast for the high-side window drive capped
   at 8 I0.

Wake-up with 20 pF
   ``signoff sim dev/manrail_dev.toml check_tran_20p --corner X --out
   build/work/core/f_t20_X -j 1``, figures from ``python3 -m manrail.measure
   tran`` on its raw file. fast: peak 1.256 V, lowest -0.078 V, undershoot
   135.7 mV, overshoot 169.1 mV. slow: peak 1.227 V, lowest -0.198 V, undershoot
   126.3 mV, overshoot 150.8 mV. The slow dip misses the -0.1 V target: VG falls
   from VIN to the pass device's threshold before MP conducts, and that swing
   couples through CM into the 20 pF. With 200 pF the lowest point is -0.042 V at
   slow.

Not done
   The records above are on the schematic of commit d045576. The edges deck and
   the mismatch seeds on the drawn core are under "Drawn core, second pass".

Bias generator: second enable, floor, enable and VIN-ramp records
----------------------------------------------------------------

Every run uses ``signoff sim dev/manrail_dev.toml BENCH --corner C [--at ...]
--out build/work/bias/RUN -j 1``.

Second enable on the bias alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/dev/bias_reenable.sp: BIAS_EN low for 1 us while VOUT is discharged to
0 V, then a second start-up on the same VOUT ramp.

.. list-table::
   :header-rows: 1

   * - Run, commit
     - IFIX to half, first enable (ns)
     - IFIX to half, second enable (ns)
     - Lowest ratio, first and second start-up
     - Gate while disabled (V)
   * - reenable_base2_tt, 1189b52 (gate floating)
     - 184
     - 1622
     - 0.707, 0.0003
     - -0.595
   * - reenable_reset_tt, 1109eee
     - 190
     - 184
     - 0.707, 0.707
     - -0.017
   * - reenable_reset_slow, 1109eee
     - 309
     - 301
     - 0.679, 0.678
     - -0.019
   * - l_reenable_tt, 8857b61
     - 191
     - 185
     - 0.735, 0.734
     - -0.017
   * - l_reenable_slow, 8857b61
     - 312
     - 304
     - 0.712, 0.712
     - -0.019
   * - l_reenable_fast, 8857b61
     - 160
     - 158
     - 0.673, 0.674
     - -0.016

First wake-up and load steps, whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/tran.sp at tt, each core with the bias before this work (1189b52) and
after it.

.. list-table::
   :header-rows: 1

   * - Run (core, bias)
     - wake_us
     - ready_margin_us
     - wake_peak_v
     - undershoot, overshoot (mV)
   * - b_tran_tt (first cut, 1189b52)
     - 6.25
     - 1.90
     - 1.298
     - 127.0, 122.2
   * - r_tran_tt (first cut, 1109eee, hold only)
     - 7.85
     - 0.30
     - 1.396
     - 127.1, 122.2
   * - h_tran_tt (first cut, 006f8be, hold and floor)
     - 7.56
     - 0.59
     - 1.389
     - 127.1, 122.2
   * - nb_tran_tt (window drive, 1189b52)
     - 5.37
     - 2.78
     - 1.250
     - 137.0, 142.7
   * - n_tran_tt (window drive, 8857b61)
     - 4.93
     - 3.22
     - 1.257
     - 137.0, 142.7

Ground and shutdown current with the floor (006f8be, first-cut core): iq at tt
23.25 uA (21.8 uA before, limit 40 uA), shutdown at fast 1.56 uA (1.56 uA before,
limit 5 uA). Runs h_iq_tt and h_shutdown_fast.

Bias floor
~~~~~~~~~~

benches/dev/bias_floor.sp: the bias alone, VOUT ramped to 1.2 V, held at 0.85 V
from 31 to 41 us, then back. Ratios are to the rest value of IFIX (the lower of
IFIX and IDN while held).

.. list-table::
   :header-rows: 1

   * - Run, commit
     - VOUT at 0 V
     - VOUT at 0.85 V
     - Back at 1.2 V
     - Floor current at rest (nA)
     - Floor current, BIAS_EN low (nA)
   * - h_floor_tt, ec9cadf
     - 1.84
     - 0.607
     - 0.9997
     - 0.15
     - 0.002
   * - l_floor_slow, 8857b61
     - 1.67
     - 0.531
     - 0.9995
     - 0.12
     - 0.0000001
   * - h_floor_fast, ec9cadf
     - 1.43
     - 0.565
     - 1.0000
     - 0.55
     - 0.57

D stayed latched low (below 1.6 mV) through the 10 us at 0.85 V in every run.

Crossings of the bias and the amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

startup (runs l_startup_*) and vset_loop (runs n_vset_*), both on 8857b61.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest ratio (startup)
     - IFIX (uA)
     - Block current (uA)
     - Phase margin (deg)
     - VOUT at the operating point (V)
   * - slow, 85 C
     - 0.732
     - 0.982
     - 4.83
     - 116.1
     - 1.2028
   * - fast, -40 C
     - 0.692
     - 1.041
     - 4.88
     - 113.1
     - 1.2046
   * - fast, 1.5 V, 85 C
     - 0.582
     - 1.503
     - 6.96
     - 107.8
     - 1.2030
   * - slow, 1.95 V
     - 0.932
     - 0.588
     - 2.94
     - 113.8
     - 1.2039
   * - ss_rclow
     - 0.729
     - 0.878
     - 4.38
     - 109.1
     - 1.2022
   * - ff_rchigh
     - 0.652
     - 1.078
     - 4.93
     - 122.9
     - 1.2052

Every crossing kept the start-up row (at least 0.5) and the amplifier's phase
margin (at least 45 degrees), and nothing had to be mended. The same crossings on
the first-cut core (006f8be) gave phase margins of 75.0 to 86.4 degrees.

Enable sequences, whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/dev/en_ready_drop.sp (EN low from 12 to 15 us), en_boost_drop.sp (EN low
from 3.5 to 6.5 us, 3 us into the wake-up) and en_glitch.sp (EN low from 12 to
12.15 us), with EN first rising at 0.5 us, 200 pF and 0.1 mA. The settled value is
the mean of the last microsecond, and the margin is READY's rise less the last
time VOUT was outside 2% of it (runs e_ready_drop_C, e_boost_drop_C, e_glitch_C).
READY rose once after each second enable and fell while EN was low, and in the
interrupted wake-up it never rose before the second enable. The last two columns
are the first wake-up of the same run, against the level just before EN fell
(not taken in the interrupted wake-up).

.. list-table::
   :header-rows: 1

   * - Case
     - VOUT at READY (V)
     - Settled VOUT (V)
     - In 2% after the second enable (us)
     - READY margin (us)
     - Peak VOUT (V)
     - First wake-up in 2% (us)
     - First READY margin (us)
     - Commit
   * - EN low 3 us after READY, tt
     - 1.2060
     - 1.2049
     - 4.79
     - 3.36
     - 1.256
     - 4.92
     - 3.23
     - 8857b61
   * - EN low 3 us after READY, slow
     - 1.2075
     - 1.2045
     - 5.89
     - 2.26
     - 1.231
     - 6.36
     - 1.79
     - 8857b61
   * - EN low 3 us after READY, fast
     - 1.2055
     - 1.2053
     - 3.86
     - 4.29
     - 1.271
     - 3.85
     - 4.30
     - 8857b61
   * - EN low 3 us, 3 us into the wake-up, tt
     - 1.2060
     - 1.2049
     - 4.79
     - 3.36
     - 1.256
     - -
     - -
     - 8857b61
   * - EN low 3 us, 3 us into the wake-up, slow
     - 1.2074
     - 1.2045
     - 5.89
     - 2.26
     - 1.231
     - -
     - -
     - 8857b61
   * - EN low 3 us, 3 us into the wake-up, fast
     - 1.2058
     - 1.2055
     - 3.98
     - 4.17
     - 1.283
     - -
     - -
     - af16c91
   * - EN low 150 ns after READY, tt
     - 1.2060
     - 1.2048
     - 4.73
     - 3.37
     - 1.256
     - 4.92
     - 3.23
     - 8857b61
   * - EN low 150 ns after READY, slow
     - 1.2072
     - 1.2039
     - 5.80
     - 2.30
     - 1.232
     - 6.36
     - 1.79
     - 8857b61
   * - EN low 150 ns after READY, fast
     - 1.2055
     - 1.2053
     - 3.81
     - 4.29
     - 1.271
     - 3.85
     - 4.30
     - 8857b61

VIN ramps, whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~

benches/dev/vin_ramp.sp ramps VIN from 0 to 1.8 V in ``ramp`` (10 us unless set),
with VREF at 1.2 V from the start, the clock at the VIN level, 200 pF and 0.1 mA.
EN is held low (en_vin=0) or tied to VIN (en_vin=1), in both cases through
1 kohm. READY counts as high above half of VIN once VIN is above 0.9 V.

With EN low, VOUT must stay discharged, below 0.1 V, and READY must stay low. The
deck prints the peak of VOUT, the time from the first to the last point where VOUT
is above 0.1 V, and the VIN current in the last microsecond. With EN tied to VIN
it prints when READY rose, VOUT and VIN at that moment, the last time VOUT was
outside 2% of its settled value (taken as the wake-up) and the READY margin
between the two. EN tied to VIN is outside the operating conditions, because
nothing else resets the sequencer, so those runs are kept as a record only.

Second version
   Each run is one target of the Makefile, named after its run folder in
   build/rec (``make ramp100_low_fast``), and ``make -k -j 2 records-ramps`` runs
   them all. A target calls ``signoff sim dev/manrail_dev.toml vin_ramp --corner C
   --at ramp=R --at en_vin=E [--schematic] --out build/rec/RUN -j 1``. The 10 and
   100 us ramps use the extracted core. A 1 ms ramp would take four to five hours
   there, so the 1 ms targets use the schematic (see "Not run" below). The 10 us
   ramps repeat the first version's cases on the second.

   .. list-table:: EN low
      :header-rows: 1

      * - Ramp, corner
        - Run, source, netlist
        - Peak VOUT (V)
        - Above 0.1 V
        - READY
        - VIN current at the end (uA)
      * - 10 us, tt
        - ramp10_low_tt, extracted, dc661b7
        - 0.147 at 4.41 us (VIN 0.79 V)
        - 0.93 us from 3.94 us
        - never
        - 0.54
      * - 10 us, slow
        - ramp10_low_slow, extracted, dc661b7
        - 0.132 at 5.50 us (VIN 0.99 V)
        - 0.58 us from 5.26 us
        - never
        - 0.48
      * - 10 us, fast
        - ramp10_low_fast, extracted, dc661b7
        - 0.149 at 3.64 us (VIN 0.66 V)
        - 1.14 us from 3.01 us
        - never
        - 0.89
      * - 100 us, slow
        - ramp100_low_slow, extracted, dc661b7
        - 0.032 at 47.7 us (VIN 0.86 V)
        - never
        - never
        - 0.57
      * - 100 us, fast
        - ramp100_low_fast, extracted, dc661b7
        - 0.088 at 26.1 us (VIN 0.47 V)
        - never
        - never
        - 1.02
      * - 1 ms, tt
        - ramp1m_low_tt_sch, schematic, 2d4373b
        - 0.020 at 280 us (VIN 0.51 V)
        - never
        - never
        - 0.40

   .. list-table:: EN tied to VIN
      :header-rows: 1

      * - Ramp, corner
        - Run, source, netlist
        - READY (us, VIN)
        - VOUT at READY (V)
        - Wake-up, last outside 2% (us, VIN)
        - READY margin (us)
        - Peak VOUT (V)
        - Settled VOUT (V)
      * - 10 us, tt
        - ramp10_vin_tt, extracted, dc661b7
        - 12.45, 1.8 V
        - 1.203
        - 11.05, 1.8 V
        - 1.40
        - 1.326
        - 1.2011

   With EN low on the 10 us ramp at tt, VOUT leaves ground once VIN passes about
   0.55 V (10 mV at 3.08 us). It crosses 0.1 V at 3.94 us (VIN 0.71 V), peaks at
   0.147 V at 4.41 us (VIN 0.79 V), is back below 0.1 V at 4.87 us (VIN 0.88 V)
   and below 10 mV at 5.62 us (VIN 1.01 V). At slow it is above 0.1 V from
   5.26 to 5.84 us (VIN 0.95 to 1.05 V) and below 10 mV from 6.73 us (VIN
   1.21 V) on, and at fast above 0.1 V from 3.01 to 4.16 us (VIN 0.54 to
   0.75 V) and below 10 mV from 4.83 us (VIN 0.87 V) on. The first version
   peaked at 0.064, 0.059 and 0.072 V in the same cases, so the 10 us ramp with
   EN low is a miss of the second version, open in signoff/pending. On the
   100 us ramp VOUT stays below 0.1 V, with 12 mV to spare at fast, where it
   rises between VIN 0.28 and 0.61 V. These times come from each run's
   vin_ramp.raw. The deck comparison on the netlist of
   commit 2d4373b gave the same 10 us figures with EN low (0.1474 V), while with
   EN tied to VIN the single-stage amplifier lowered the peak from 1.467 to
   1.326 V and raised the READY margin from 0.69 to 1.40 us.

   The 1 ms ramp with EN low at tt took 2 h 27 min on the schematic. It was
   started before the netlist was final, so it ran on the netlist of commit
   2d4373b. The amplifier change that followed (commit dc661b7) barely touches a
   ramp with EN low: an earlier run into ramp100_low_slow on the older netlist
   gave 0.03242 V against 0.03243 V now.

   Not run
      The other five 1 ms ramps (EN low at slow and fast, EN tied to VIN at tt,
      slow and fast) and a rerun of the tt ramp on the final netlist. With the
      machine's eight cores shared, one 100 us ramp took 25 and 28 min on the
      extracted core (ramp100_low_slow, ramp100_low_fast), so a 1 ms ramp would
      take four to five hours there, and 2.5 hours on the schematic. At two cores
      the five would need about seven hours. ``make -k -j 2 ramp1m_low_slow_sch
      ramp1m_low_fast_sch ramp1m_vin_tt_sch ramp1m_vin_slow_sch
      ramp1m_vin_fast_sch`` runs them.

First version
   The decks were vin_ramp_10us_en_low.sp, vin_ramp_10us_en_vin.sp and the 100 us
   pair, now vin_ramp.sp with the parameters under "How the runs are made" (runs
   e_vin10_off_C, e_vin10_on_C, e_vin100_off_C, e_vin100_on_C, netlists of the
   commits in the table). With EN low, the last column is the VIN current after the
   ramp. With EN tied to VIN it gives VOUT at READY and the READY margin. The 1 ms
   ramp and the 100 us ramp with EN low at slow and fast were not run on this
   version. With EN tied to VIN, READY already stands at half of VIN when VIN
   passes 0.9 V (50 us into the 100 us ramp at tt and fast), because the sequencer
   has no power-on reset, so the negative margins there belong to that case and
   not to the regulator. With EN low, READY never rose and VOUT stayed below
   0.08 V.

   .. list-table::
      :header-rows: 1

      * - Case
        - READY
        - Peak VOUT (V)
        - Final VOUT (V)
        - Settles
        - At the end
        - Commit
      * - 10 us, EN low, tt
        - never
        - 0.064
        - below 0.001
        - yes
        - 0.42 uA
        - c332a86
      * - 10 us, EN low, slow
        - never
        - 0.059
        - below 0.001
        - yes
        - 0.36 uA
        - 8857b61
      * - 10 us, EN low, fast
        - never
        - 0.072
        - below 0.001
        - yes
        - 1.39 uA
        - c332a86
      * - 10 us, EN tied to VIN, tt
        - 12.45 us
        - 1.402
        - 1.2045
        - yes
        - 1.219 V at READY, margin 0.67 us
        - c332a86
      * - 10 us, EN tied to VIN, slow
        - 5.00 us
        - 1.291
        - 1.2037
        - yes
        - 0.079 V at READY, margin -6.89 us
        - 8857b61
      * - 10 us, EN tied to VIN, fast
        - 10.95 us
        - 1.320
        - 1.2048
        - yes
        - 1.238 V at READY, margin -0.31 us
        - c332a86
      * - 100 us, EN low, tt
        - never
        - 0.033
        - below 0.001
        - yes
        - 0.45 uA
        - c332a86
      * - 100 us, EN tied to VIN, tt
        - 50.00 us
        - 1.225
        - 1.2060
        - yes
        - 0.747 V at READY, margin -22.37 us
        - c332a86
      * - 100 us, EN tied to VIN, slow
        - 55.30 us
        - 1.229
        - 1.2066
        - yes
        - 0.279 V at READY, margin -17.54 us
        - c332a86
      * - 100 us, EN tied to VIN, fast
        - 50.00 us
        - 1.222
        - 1.2055
        - yes
        - 0.773 V at READY, margin -22.98 us
        - c332a86

Drawn core
----------

The core as drawn at commit 4823fbe (layout/manrail_core.py), against the netlist
of commit d045576, in its own configuration signoff/manrail_core.toml:

.. code-block:: sh

   make layout
   signoff run signoff/manrail_core.toml -j 2 --out build/work/layout/signoff_final

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout (sky130A_mr.drc) and Magic (full rules)
     - 0 errors
   * - LVS, Magic extraction and netgen
     - circuits match uniquely
   * - Area
     - 31,623 um\ :sup:`2` (158.4 x 199.7 um)
   * - Extracted wiring capacitance
     - 3,390 fF
   * - Layout fault (tests/faults/mc1_drain_open.patch)
     - caught by lvs
   * - Verdict
     - SIGNOFF PASS

core_step on the extracted layout (signoff run above) and on the schematic. The
schematic figures at slow and fast are from the netlist of commit 998d240, one
step earlier, with the layout of commit c332a86 beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, d045576 (mV)
     - Extracted, 998d240 (mV)
     - Schematic, 998d240 (mV)
   * - tt
     - 135.7
     - 146.6
     - 137.8
   * - slow
     - 145.2
     - 152.9
     - 144.8
   * - fast
     - 142.0
     - 152.0
     - 138.5

The 998d240 runs were made with ``signoff sim signoff/manrail_core.toml core_step
--corner CORNER [--schematic] -j 1`` in a clean export of that commit. On the netlist of commit
998d240 the layout missed the 150 mV row at slow and fast by 2 to 3 mV, and the
netlist of commit d045576 passes with 4.8 mV to spare at slow.

core_step feeds the core 1 uA of each bias current at every corner from bench
mirrors, where manrail_bias gives about 0.68 uA at slow and 1.38 uA at fast, so
its figures are not the whole circuit's (149.8 mV at slow in the CI run of commit
3fe3d55, against 145.2 mV here). core_step waits until 13 us to step the load, because VOUT needs until then to
settle within 1 mV after the wake-up overshoot, and it runs to 15 us (about
2 minutes a corner on the extracted core).

Drawn core, second pass
-----------------------

Layout of the commit that moved the UP load group ahead of MGU, MUB and MUBR at
2/1 um. Every run is ``signoff sim dev/manrail_dev.toml BENCH --corner C --out
build/work/main/RUN -j 1`` on the extracted core (the development configuration
names the layout), unless a line says otherwise.

Release on the core alone
   benches/dev/core_release.sp, the core_step load stepped up at 13 us and down
   at 16 us. Overshoot at fast 159.8 mV before the move (run cr_ext), 155.3 mV
   after it (cr_ext2), 143.9 mV on the schematic (cr_sch). Undershoot 142.0 mV
   at fast in all three. The runs with groups of extracted capacitances deleted
   are in the failure records (Overshoot lost to wiring on the UP stage).

Load edges on the drawn core
   benches/dev/edges.sp (runs edges2_tt, edges2_slow, edges2_fast), regulator
   without the sequencer.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Undershoot 100 ns, 1 us, 10 us (mV)
        - Overshoot 100 ns, 1 us, 10 us (mV)
      * - tt
        - 134.2, 57.3, 51.3
        - 136.0, 135.0, 64.8
      * - slow
        - 149.0, 53.0, 45.1
        - 132.1, 108.6, 55.9
      * - fast
        - 130.0, 71.3, 54.3
        - 154.1, 168.3, 74.2

   The 1 us release is the worst overshoot at fast (168.3 mV) and within 1 mV of
   the 100 ns one at tt, so a slower edge can still be the worse case.

Mismatch seeds without the sequencer
   benches/dev/mismatch_analog.sp, 16 seeds at slow and at fast (``--corner
   slow,fast --samples 16 -j 4``, run mma2): VOUT settled at 0.1 mA (9.5 to
   9.95 us) and at 5 mA (13.5 to 13.95 us), the 100 ns steps between them, and
   the level after the release (17.5 to 18 us). Errors are VOUT - 1.2 V.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.1 mA error (mV)
        - 5 mA error (mV)
        - Undershoot (mV)
        - Overshoot (mV)
        - Seeds that do not regulate
      * - slow (13 seeds that regulate)
        - 0.0 to 19.5
        - -7.6 to 12.0
        - 137.4 to 173.8
        - 122.0 to 137.3
        - 7, 10, 12 (40.2, 162.3, 121.7 mV high at 0.1 mA)
      * - fast (14 seeds that regulate)
        - -3.5 to 18.9
        - -5.9 to 17.1
        - 119.7 to 157.9
        - 142.2 to 176.4
        - 10, 12 (limit cycle after the release, 80 and 86 mV of ripple)

   On the seeds that regulate the mean error at 0.1 mA is +8.5 mV at slow and
   +7.7 mV at fast, 8 of 13 seeds at slow undershoot by more than 150 mV, and 11
   of 14 at fast overshoot by more than 150 mV. The tran bench with the sequencer was not run
   under mismatch.

DN stage idle under mismatch
   benches/dev/core_idle.sp, the core alone at tt with 16 seeds on the schematic
   (``--schematic --samples 16 -j 7``, run idle1), idle currents after the
   release: MDB 0.99 to 2.28 uA against MDBR 0.77 to 1.56 uA, NDB 0.023 to
   0.415 V, MDBS up to 380 nA. benches/dev/mismatch_probe.sp (the dc bench with
   the core's inner nets saved, ``--corner tt --samples 6 -j 6``, run mm6b) shows
   seed 6 of the whole circuit in its limit cycle. The analysis and the three
   attempts are in the failure records (DN stage idle under mismatch).


Shorter dc and iq benches
   The dc bench ends at 16 us and reads VOUT from 14 to 16 us, and the iq bench
   ends at 18 us and reads from 16 to 18 us, to keep CI within its time. ``signoff
   sim signoff/manrail.toml dc --corner slow --at iload=100u --at vdd=V -j 1``
   (runs dc16_slow_1.5, dc16_slow_1.95) gave 1.2031 and 1.2052 V against 1.2029
   and 1.2048 V from 18 to 20 us in the CI run of commit dad812e, and iq at tt
   (run iq18) 32.134 uA against 32.128 uA.

Sequencer logic
---------------

Sequencer bench and regulator model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

seq_tb runs the sequencer against a behavioural regulator written in
SystemVerilog. VOUT stays at its level for a delay after BIAS_EN and CORE_EN are
both high, ramps to its settled value, rises on to a peak and decays back into
2% of the settled value. With either enable low it discharges to a tenth of the
settled value. The shape was read from the raw files of the whole-circuit tran
runs on the extracted core (build/work/main/tran_slow_ext, build/work/main/t2_fast),
and the wake-up times are those of the CI run of commit 3fe3d55 at slow (6.66 us)
and the fast run t2_fast (4.13 us, taken as 4.10 us). The discharge times are those
of the core development bench (220 to 335 ns to 0.12 V).

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - fast
     - slow
   * - delay after CORE_EN (us)
     - 0.15
     - 1.05
   * - ramp to the settled value (us)
     - 0.80
     - 3.00
   * - further rise to the peak (us)
     - 1.08
     - 1.50
   * - peak (V)
     - 1.288
     - 1.245
   * - peak back into 2% (us)
     - 1.12
     - 0.16
   * - settled value (V)
     - 1.205
     - 1.204
   * - discharge to 10% (ns)
     - 220
     - 335

The bench counts the rising CLK edges since EN rose and compares all nine
outputs with the counts of the wake-up table (BIAS_EN at 1, CORE_EN and START
at 8, START and HOLD falling at 48, READY at 80, two edges through the
synchroniser and the clock gate) 20 ns after every CLK tick, also while CLK is
stopped. It also checks that:

- every complementary output is the inverse of its partner, and no output is X
  or Z once EN has first been low,
- outputs change only on a rising CLK edge or when EN falls,
- EN low clears every output within 5 ns without a clock edge, and VOUT is below
  a tenth of its settled value 400 ns later,
- the first wake-up, with EN on a falling CLK edge, puts BIAS_EN, CORE_EN and
  START, the release and READY at 0.25, 0.95, 4.95 and 8.15 us, in that order,
- READY rises only with VOUT within 2%, and VOUT stays there while READY is high,
- the gated clock has no edge while READY is high,
- each wake-up from a discharged VOUT with CLK running puts VOUT in band within
  2% of 4.10 us (fast) or 6.66 us (slow) and peaks between 1.24 and 1.29 V,
- READY rises exactly six times and three of those wake-ups are checked for
  time and peak.

The sequence is a full wake-up, EN low for 3 us, 3 us into a wake-up, a full
wake-up, EN low for 30 ns and for 150 ns after READY, EN pulses of 30, 120, 220
and 270 ns (none to three CLK edges), and CLK stopped low for 2 us and high
during the count, with EN falling and rising while it is stopped. The RTL runs
with both model corners, and the gate-level netlist that ``make seq`` writes
(build/seq/manrail_seq.v, the source of the transistor-level netlist) runs with
the slow model, with unit delays in the kit's cell models.

``signoff sim signoff/manrail.toml seq_tb --corner tt --out build/work/logic/s_tb2 -j 1``
(commit 69691cd, 2 s, the same figures as run s_tb at 5f9ed71): row logic_bench
met, ``failures = 0``.

.. list-table::
   :header-rows: 1

   * - Run
     - BIAS_EN, CORE_EN, release, READY (us)
     - Model in 2% (us)
     - READY margin (us)
     - Peak (V)
     - Failures
   * - RTL, fast model
     - 0.25, 0.95, 4.95, 8.15
     - 4.103
     - 4.048
     - 1.288
     - 0
   * - RTL, slow model
     - 0.25, 0.95, 4.95, 8.15
     - 6.649
     - 1.500
     - 1.245
     - 0
   * - gate-level netlist, slow model
     - 0.251, 0.951, 4.951, 8.151
     - 6.651
     - 1.500
     - 1.245
     - 0

Reset test
~~~~~~~~~~

seq_reset starts with EN and CLK unknown, pulls EN low with CLK still unknown,
starts CLK, and then lets EN rise on a falling CLK edge, pass 0 to 86 rising
edges (two past the READY count) and fall 0, 10, 35 or 75 ns after the last one,
the 0 ns case falling on the edge itself. It checks the nine outputs 5 ns after
EN falls and three periods later, and also with CLK stopped high and low. An
output that is not 0 or 1 counts once at each check. It runs on the RTL and on
the gate-level netlist.

``signoff sim signoff/manrail.toml seq_reset --corner tt --out build/work/logic/s_reset2 -j 1``
(commit 69691cd, under 1 s, as run s_reset at 5f9ed71): row logic_reset met.
702 checks on each design, ``unknown_outputs = 0``, and every defined output had
its reset value.

Bench sensitivity on altered copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each alteration was made in a git worktree (build/work/logic/mutant, since
removed), followed by ``make seq`` and ``python3 tests/logic/icarus.py BENCH
--out ../mut_NAME/...``. None is committed.

.. list-table::
   :header-rows: 1

   * - Alteration
     - seq_tb failures
     - seq_reset unknown outputs
   * - START left out of the EN reset
     - 357
     - 104
   * - READY left out of the EN reset
     - 4720
     - 728
   * - clock gate left open after READY
     - 306 (the gated clock runs on with READY high)
     - 0
   * - CORE_EN from the present count, one count late
     - 54
     - 0
   * - one-flop synchroniser
     - 201
     - 0

Logic fault
~~~~~~~~~~~

tests/faults/ready_at_release.patch compares READY with the release count, as in
the START line above it, so READY rises at count 48 with the release. It is
listed in signoff/manrail.toml with ``build = "make seq"`` and
``fails = "spec:logic_bench"``. On a git worktree of commit 2769d78 with the patch
applied and ``make seq`` run (build/work/logic/fault, since removed), ``signoff sim
signoff/manrail.toml seq_tb --corner tt --out build/work/logic/fault_sim -j 1``
reports row logic_bench missed with ``failures = 1182`` (386 fast, 398 slow,
398 gate-level). READY came at 4.95 us at every corner. At fast VOUT was already
in band there, so only the count checks catch it. At slow VOUT was inside 2% on
its way up (1.183 V) and left the band again toward its peak.

Flow
~~~~

flow/seq_flow.py runs the stock ORFS flow (``make -f $FLOW_HOME/Makefile finish``
from its work folder, one thread) on rtl/manrail_seq.sv for sky130hd with
``CORNERS = slow fast`` (sky130_fd_sc_hd__ss_n40C_1v40 and ff_n40C_1v95 from
the PDK), ``HOLD_SLACK_MARGIN = 0.1``, a 60 x 60 um die with a 50 x 50 um core,
and the SDC flow/manrail_seq.sdc: 100 ns clock, 5% derate early and late on
cells and nets, 0.25 and 0.05 ns of setup and hold uncertainty, outputs due 20 ns
after the edge into 20 fF, and EN bounded to 20 ns with no hold check, because it
is asynchronous and the counter's clock is gated off when it rises. After the
flow, one OpenSTA session for each corner reads 6_final.odb, that corner's
Liberty, the SDC and the flow's 6_final.spef with propagated clocks. Route
violations are the detailed router's DRC errors plus the nets that break the
antenna rule, both from the flow's route metrics.

``signoff sim signoff/manrail.toml seq_flow --corner tt --out build/work/logic/s_flow3 -j 1``
(commit 69691cd, 1 min 32 s, the same figures as run s_flow2 at 512b3af): rows
logic_route, logic_setup and logic_hold met.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (ss, -40 C, 1.40 V)
     - fast (ff, -40 C, 1.95 V)
   * - worst setup slack (ns)
     - 19.48
     - 19.88
   * - worst hold slack (ns)
     - 1.068
     - 0.142
   * - worst setup path
     - EN to the HOLD register's SET_B (20 ns bound)
     - the same
   * - worst output path, setup (ns)
     - 73.65 (HOLD)
     - 78.73 (HOLD)
   * - worst hold path
     - meta to awake, the synchroniser
     - meta to awake

Route violations 0 (DRC 0, antenna nets 0). The routed block has 96 cells
(769 um\ :sup:`2`, 32% of the core) with 13 clock buffers and 11 repair buffers.
The flow's own final report, with both corners in one session, gives 19.48 ns
setup and 0.140 ns hold, 2.5 ps from the per-corner hold figure. The same figures
came from the run before the tie-cell padding (build/work/logic/s_flow, commit
aa99f64).

The routed GDS of run s_flow (no padding) and of run flow2 (``python3
flow/seq_flow.py --out build/work/logic/flow2``, with the padding) was also
checked with a run-time copy of the platform's KLayout deck (sky130hd.lydrc)
with its FEOL rules switched on and one thread (build/work/logic/drc, about 10 s
each): 0 violations with and without the padding. In the
run without it conb_1 abutted clkbuf_2, which did not break npc.2 here.

Model
-----

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``model`` of signoff/manrail.toml on the extracted core, run with
``signoff sim signoff/manrail.toml model --corner CORNER --out build/work/model/n2_CORNER -j 1``
on the model and fit of commit 25d9f42 (the run came from its working tree, before a
faster summation of the lag that changes no figure by more than 1e-15 and before one
thread was set for the numerical libraries). The step is core_step's 0.1 to 5 mA step
into 200 pF, on the model and on the transistors. Undershoot figures are from the
model and the extracted core as named. The three corners ran side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model undershoot (mV)
     - Extracted core (mV)
     - Agreement (mV)
     - Model step (s)
     - Transistor step (s)
     - Block runs and fit (s)
   * - tt
     - 129.2
     - 136.0
     - 6.8
     - 0.33
     - 11.2
     - 105
   * - slow
     - 147.7
     - 145.2
     - 2.5
     - 0.34
     - 12.9
     - 128
   * - fast
     - 135.6
     - 142.0
     - 6.4
     - 0.50
     - 13.0
     - 68

Both rows are met at every corner; the slow corner has 2.3 mV of margin on
undershoot_model, as the transistors have 4.8 mV on core_undershoot. The first
model (commit d8ef583, runs m9_tt, m9_slow, m9_fast) gave 163.4, 162.8 and
166.7 mV; the change is recorded in the failure records (Model undershoot 27 mV
above the transistors at tt).

The transistor undershoots equal those of core_step in the sign-off run of
signoff/manrail_core.toml (136.0, 145.2 and 142.0 mV), so the two benches simulate the
same step.

.. list-table:: Fitted parameters (model bench, extracted core, runs n2_tt, n2_slow, n2_fast; the rows from VG to CG and CM are the same in runs m9_tt, m9_slow and m9_fast)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VG at 0.1 / 5 mA (V)
     - 1.086 / 0.801
     - 0.566 / 0.328
     - 1.445 / 1.118
   * - MP fit error, rms of log current (%)
     - 2.0
     - 9.3
     - 1.3
   * - vset (V)
     - 1.2088
     - 1.2056
     - 1.2108
   * - small-signal gm of the main loop (uS)
     - 14.8
     - 15.8
     - 14.4
   * - CG / CM (pF)
     - 0.96 / 12.65
     - 0.98 / 14.08
     - 0.96 / 11.30
   * - DN sense node: time constant (ns) / scale (mV)
     - 156 / 37
     - 226 / 86
     - 154 / 41
   * - DN load lag (ns)
     - 2.4
     - 3.0
     - 2.2
   * - DN drive height (uA) / dead zone (mV) / knee (mV)
     - 657 / 14.5 / 82
     - 229 / 28.4 / 63
     - 2000 / 24.7 / 249
   * - DN mirror: idle time constant (ns) / idle current (uA)
     - 907 / 0.12
     - 390 / 0.13
     - 564 / 0.29
   * - UP sense node: time constant (ns) / scale (mV)
     - 52 / 1000
     - 59 / 1000
     - 53 / 1000
   * - UP drive height (uA)
     - 241
     - 96
     - 1798
   * - stages' fit error, rms over all / within 20 ns of each ramp edge (uA)
     - 4.1 / 5.6
     - 4.6 / 5.6
     - 4.6 / 7.6
   * - gate slew limit, falling (V/us)
     - 49
     - 16
     - 164

At slow MP's fit is poorer (9.3% rms) because at VIN = 1.5 V two of the three VOUT
levels leave MP near triode, where the alpha-power form fits worst. The UP sense
node's scale sits at its 1 V bound at every corner, so the fitted UP node is
linear: the block runs did not call for an exponential pull-back there. At fast the DN
drive sits at its 2 mA bound with a 249 mV knee, so within the 150 mV ramps it never
saturates and its height and knee act as one slope. The falling slew limit is the
sum of the bounded currents over the gate capacitance.

Records on the model
~~~~~~~~~~~~~~~~~~~~

Development bench ``model_records`` of dev/manrail_dev.toml (a fresh fit at the
corner, then two model decks), run with
``signoff sim dev/manrail_dev.toml model_records --corner CORNER --out build/work/model/r2_CORNER -j 1``
on the model of commit 25d9f42 (its working tree, as for runs n2_CORNER above). The line step is the line bench's (VIN 1.5 to 1.95 V in 1 us and
back at 5 mA, measured by the line bench's own code). The tail is a 0.1 to 5 mA step,
a release after 6 us and 200 us of settling. All figures are from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - line step up, peak (mV)
     - 134.2
     - 114.6
     - 142.6
   * - line step down, dip (mV)
     - 58.4
     - 78.4
     - 51.4
   * - line settling, worst, within 2% (us)
     - 2.34
     - 1.84
     - 2.13
   * - overshoot after the release (mV)
     - 126.6
     - 116.8
     - 158.0
   * - settling after the release to 12 / 2 / 0.5 mV (us)
     - 1.82 / 3.15 / 4.25
     - 0.66 / 2.96 / 4.65
     - 2.52 / 3.90 / 4.92
   * - error 10 us after the release (mV)
     - 0.0009
     - -0.026
     - 0.0005

The model holds VS3, the bias and I0 fixed, so its line figures leave out what
dominates the transistors' line response (VS3 following VIN by about 0.1 V and I0
falling with VOUT). They are a record of the loop alone and do not stand in for the
line bench on transistors. The tail shows no slow component on the model, because it
has no coupled-gate RC paths of their own. The overshoot after the release is that of
the model on core_step's load; the first model (runs r1_CORNER, commit d8ef583) gave
144.7 / 132.8 / 162.5 mV there and the same line figures within 2.3 mV.

Circuit fault
~~~~~~~~~~~~~

tests/faults/dn_driver_flavour.patch draws the DN stage's driver MDB as pfet_01v8
instead of pfet_01v8_lvt, with its replica MDBR left lvt. It is the [[fault]] of
signoff/manrail.toml that must fail spec:undershoot_model. Before it was listed it
was run by hand: the patch was applied to a copy of the working tree of commit
25d9f42 in /tmp/fc, the layout rebuilt with ``python3 layout/manrail_core.py``, and
the bench run there with
``signoff sim signoff/manrail.toml model --corner CORNER --out build/work/model/f3_CORNER -j 1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, clean (n2_tt)
     - tt, with the fault (f3_tt)
     - slow, with the fault (f3_slow)
     - fast, with the fault (f3_fast)
   * - model undershoot (mV)
     - 129.2
     - 247.7
     - 222.1
     - 264.8
   * - extracted core undershoot (mV)
     - 136.0
     - 265.5
     - 221.8
     - 295.4
   * - agreement (mV)
     - 6.8
     - 17.8
     - 0.4
     - 30.6

With the fault the DN stage no longer fires in the block run (fitted height
0.014 uA at tt), and the model follows the faulted transistors within 17.8 mV at
tt. The first run with the fault (f2_tt, f2_slow) stopped at tt and slow because
the parameters of the idle stage ran off (mdn = inf in the model card); this is in
the failure records (Fit of a stage that never fires). The faults check reruns the
bench at tt, slow and fast on the patched copy.

Datasheet runs
--------------

Every run below is on the circuit of commit dad812e with the core extracted, and
uses ``signoff sim CONFIG BENCH --corner CORNERS --out build/work/sheet/RUN -j 2``
with the sign-off configuration signoff/manrail.toml unless the development
configuration is named.

Rejection of VIN ripple
   Bench psrr (run psrr, commit 2769d78, tt, slow and fast). VIN carries an AC
   source of 1 V, and so do the control lines that sit at VIN, as the
   sequencer's outputs do. 200 pF, loop closed, operating point from a 16 us
   wake-up transient. The rejection is ``20 log |vin/vout|``. One run takes 6 to 7 s
   at tt.

   .. list-table::
      :header-rows: 1

      * - Corner, load
        - 1 kHz (dB)
        - 10 kHz (dB)
        - 100 kHz (dB)
        - 1 MHz (dB)
        - 10 MHz (dB)
        - Least over 100 Hz to 100 MHz (dB)
      * - tt, 0.1 mA
        - 40.75
        - 21.63
        - 4.20
        - 0.47
        - 17.74
        - -0.17
      * - tt, 5 mA
        - 40.66
        - 21.48
        - 4.40
        - 0.59
        - 0.89
        - 0.47
      * - slow, 0.1 mA
        - 38.62
        - 19.85
        - 3.18
        - 0.30
        - 15.79
        - -0.25
      * - slow, 5 mA
        - 38.33
        - 19.60
        - 3.35
        - 0.50
        - 0.82
        - 0.45
      * - fast, 0.1 mA
        - 42.12
        - 23.40
        - 5.28
        - 0.45
        - 18.77
        - -0.09
      * - fast, 5 mA
        - 42.05
        - 23.26
        - 5.45
        - 0.69
        - 0.93
        - 0.49

   The rejection follows the loop gain (crossover 0.15 to 0.24 MHz) and is gone
   from about 0.3 to 3 MHz. A negative least value means that VOUT carries a
   little more ripple than VIN near 1 MHz.

Line step on the extracted core
   Bench line (run line, signoff/manrail.toml at commit febf445, tt, slow and
   fast). One run takes 26 s at tt and 28 s at slow and fast.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - line_up_peak_mv
        - 244.2
        - 279.2
        - 189.8
      * - line_up_settle_us
        - 3.09
        - 3.61
        - 2.73
      * - line_down_dip_mv
        - 267.7
        - 350.9 (read from the waveform, 1.216 to 0.865 V)
        - 205.9
      * - line_down_settle_us
        - 3.50
        - not in band by the end of the run, 6 us after the step (1.173 V)
        - 3.07

   At slow the post step stops with "after level: not settled between 23 and
   24 us: 13.7 mV peak to peak" and exits 1, so signoff voids that run and the
   stretch rows line_up and line_down print no value at slow. The slow figures
   above come from the post's printout (line_up) and the waveform (line_down).

Loop gain on the extracted core
   Bench loop with its new write of loop.raw (run loop, commit febf445, all 18
   cases). The 18 margins equal those of the CI run of commit dad812e to the
   printed digits, least 98.37 deg at fast, 0.1 mA, 200 pF, then 100.72 deg at
   tt and 101.89 deg at slow in the same case. One run takes 5 to 8 s.

No load, overload and short on VOUT
   Development deck load_limit (``signoff sim dev/manrail_dev.toml load_limit``,
   deck of commit afcde9b): regulator without the sequencer, 200 pF, the
   tran bench's static leg behind an nfet switch that opens it from 8 to 20 us,
   then the gate of a 1000/0.15 um nfet from VOUT to VSS ramped from 0 to VIN
   over 300 us (24 to 324 us). Runs limit3 (tt, fast), limit3_slow and
   limit3_fast_cold (``--corner fast --at temp=-40``). One run takes 37 s at tt.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - fast, -40 C
      * - VOUT at 0.1 mA, 23 to 24 us (V)
        - 1.2035
        - 1.2034
        - 1.2055
        - 1.2042
      * - Rise when the 0.1 mA leg opens (mV)
        - 83.1
        - 75.1
        - 83.8
        - 69.0
      * - VOUT with no load, 19 to 20 us (V)
        - 1.2068
        - 1.2007
        - 1.2062
        - 1.2050
      * - Ripple with no load, 19 to 20 us (mV peak to peak)
        - 0.12
        - 3.74
        - 0.28
        - 0.30
      * - Load at which VOUT falls below 1.176 V on the ramp (mA)
        - 66.3
        - 22.4
        - 94.4
        - 101.0
      * - Load and VIN current into the short (mA)
        - 115.7
        - 43.4
        - 171.7
        - 166.9
      * - VOUT in the short (mV)
        - 94
        - 37
        - 160
        - 73

   After the leg opened VOUT was out of band from 8.09 to 10.64 us at tt (peak
   1.287 V, lowest 1.182 V later in the open period) and from 8.11 to 10.38 us at
   fast (peak 1.289 V). On the ramp VOUT passes 5 mA at 1.1932 V at tt, 10 mV
   below its level at 0.1 mA in the same run, where the dc bench moves only 1.5
   to 1.9 mV between 0.1 and 5 mA, so the figures of the band's edge are those
   of a slow ramp, not of a static load.

Model bench at tt
   ``signoff sim signoff/manrail.toml model --corner tt --out
   build/work/sheet/model_tt -j 1`` in the shared checkout at commit afcde9b
   (model of 5454571) stopped after 24 s with "model_step: ngspice failed
   (Error: Transient op failed, timestep too small)". The same command in a clean
   worktree of commit 44e69f8 (model of d8ef583, after ``make layout``), run
   model_tt2, took 75 s and gave undershoot_mv 163.44 (model), 136.01 on the
   transistors, agreement_mv 27.43, model_step_s 0.35, transistor_step_s 13.7.
   Both rows miss at that commit (at most 150 mV and 20 mV). The model plot
   doc/img/sheet_model.png comes from this run. The model is unchanged in
   334ae32. The worktree was removed after its run folder was copied to
   build/work/sheet/model_tt2.
