# skashunt-delta

skashunt-delta is a second-order, 1-bit continuous-time delta-sigma modulator
IP in IHP SG13G2 (sg13_lv devices only) that digitises a low-side current
shunt for a motor-drive chip. It converts ±100 mV differential full scale from
a 100 ohm per side shunt at a 250 MHz clock, aims at 64 dB SNDR in a 1 MHz
band, wakes within 400 ns of `enable` and draws microamps between bursts. The
loop tolerates one full clock of excess delay: a return-to-zero transconductor
in the master preamplifier's cascode, driven by the slave latch, is the
innermost DAC ("A 20mW 61dB SNDR (60MHz BW) 1b 3rd-Order Continuous-Time
Delta-Sigma Modulator Clocked at 6GHz in 45nm CMOS", Fig. 8.7.1 and 8.7.2).

```
              integrator1                 gmc_integrator               comparator
 inp ─Rsrc─ Rin ─┬─ v1p ─┬──────────────► [ Gm, C2 ] ─ v2 ──► master preamp ──► master ──► slave ──► hold_retime ──► dout
 inn ─Rsrc─ Rin ─┴─ v1n ─┤                                  ▲  summing  ▲       latch      latch        │
            Cd, Ccm      ├──── Cac ─────► [ ff_gm ] ────────┘   nodes   └── ELD gm (RZ) ◄──┘            │
                         ▲                                                                             │
                         └──────────────────────────── dac (RZ, one cascoded PMOS source) ◄────────────┘
```

## Results

The comparator is drawn and extracted (C only), and every bench of the
modulator simulates its extraction. The other analog blocks are their
xschem schematics with estimated wire loads, the top level is SPICE and the
sequencer is its RTL, replayed from PWL sources in the long transients, or
its synthesised transistor netlist where the row says so. The loop model
has a first cut that runs with design values only (doc/model.rst), and its
rows are open. Every figure in the table comes from one whole run of `.ci/run`
in a fresh clone of commit 1b34063 with an empty HOME (`signoff run` on both
configurations, 1599 s on this 8-core machine), on the comparator with MEQ
and MLP (doc/notes/comparator_eld_memory.rst), with the reference drawn as
a kit rppd of 300 kohm at tt by the kit model (2.000 uA) and the DAC's gate
line balanced between power-down and active (doc/notes/dac_and_bias.rst).
The whole list of what is still open is `signoff/pending`.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| comparator regeneration, 1 mV beyond the conditional trip point, extracted | ≤ 1.5 ns | 0.83 ns | 0.96 ns | 0.89 ns | comparator (both configurations) |
| conditional trip points at v2, extracted | | +4.2 / -3.2 mV | +4.0 / -3.5 mV | +3.7 / -4.3 mV | comparator |
| enable to data-valid | ≤ 400 ns | 299.2 ns | 299.3 ns | 299.2 ns | modulator |
| span, +70% minus -70% of full scale | 137.5 to 142.5% FS | 139.84% FS | 140.64% FS | 140.65% FS | modulator |
| active power, of which the sequencer | ≤ 1.3 mW (tt) | 1.178 mW, 0.101 mW | 0.902 mW | 1.540 mW | modulator |
| +70% FS after a short sleep against a long one | ≤ 0.5% FS (project row) | 0.012% FS | 0.036% FS | 0.012% FS | modulator |
| offset that the coupling capacitors keep from reset | ≤ 0.3 mV (project row) | 0.105 mV | 0.165 mV | 0.104 mV | modulator |
| v2 mean at +70% / -70% FS | | +6.8 / -6.2 mV | +6.5 / -6.2 mV | +7.0 / -6.9 mV | modulator |
| -3 dBFS tone amplitude error | ≤ 2.5% FS (tt) | 0.26% FS | | | sine |
| span with 4 mV of Gm-C offset | 137.5 to 142.5% FS | | 140.66% FS | | modulator_offset |
| v2 peak with 4 mV of Gm-C offset | ≤ 68 mV (project row) | | 20.0 mV | | modulator_offset |
| comparator and ff_gm offset at v2, 3 sigma | ±12 mV (project row) | mean +2.0 mV, sigma 6.74 mV, up to +22.2 mV, missed | | | cmp_offset (30 samples) |
| master pair linear range | ≥ 80 mV (project row) | 95 mV | 85 mV | 100 mV | cmp_range |
| feed-forward weight A over design | 0.7 to 1.3 (project row) | 0.75 | 0.77 | 0.76 | loop_weights |
| v2 weight B over design | 0.7 to 1.3 (project row) | 0.87 | 0.80 | 0.97 | loop_weights |
| Gm-C offset, 3 sigma | ±4 mV | ±1.43 mV | ±1.43 mV | ±1.49 mV | gmc_offset (30 samples) |
| DAC offset, 3 sigma | ±4 mV | ±0.10 mV | ±0.08 mV | ±0.09 mV | dac_offset (30 samples) |
| DAC pulse after a change against after a repeat | ±0.2% (project row) | +0.056% | +0.026% | +0.068% | dac_pattern |
| DAC charge woken from power-down against pd low | ±0.2% (project row) | -0.07% | +0.07% | +0.04% | dac_pulse |
| CMFB phase margin | ≥ 45 degrees | 57.2 | 56.1 | 61.6 | gmc_loop |
| Gm-C common-mode start-up | ≤ 200 ns | 130.4 ns | 187.0 ns | 141.2 ns | startup |
| front-end noise at the shunt, 100 kHz (.noise estimate) | ≤ 15 nV/rtHz (project row) | 11.94 | 10.73 | 13.72 | noise |
| power-down current, clock stopped, sequencer as transistors | ≤ 10 uA (fast_hot) | | | 8.56 uA | powerdown |
| power-down current, clock running | ≤ 10 uA at tt (project row) | 4.99 uA | 4.48 uA | 11.81 uA | powerdown_clocked |
| sequencer routed: route violations, setup / hold slack at the slow and fast Liberty corners | 0, ≥ 0 ns | 0, slow 1.14 / 0.38 ns, fast 1.58 / 0.13 ns | | | sequencer_flow (doc/sequencer_flow.rst) |
| model SNDR, model agreement | | not built yet | | | |

Gm-C and DAC offsets are referred to the shunt, the comparator's to v2. The
powerdown_clocked row binds at tt only and prints the other corners.

The sequencer's RTL passes its self-checking testbench (`sequencer_bench`,
0 failures, with the first cut of the loop model on the same pins) and its
reset test (`sequencer_reset`, 0 unknown outputs), which run once in Icarus
(doc/sequencer.rst).

The wake-time stretch goal of 200 ns is missed (299 ns), because N_bias and
N_settle are 40 and 32 cycles.

The noise of the front end is an estimate from `.noise`, since the circuit
is clocked: the `noise` bench sums the input network, the Gm-C integrator and
the DAC with its bias (nV/rtHz at the shunt, schematic, table above), and
stays within 15 at the six range crossings too (10.4 to 14.5, commit
dbdc9b4, doc/crossings.rst).

Runs outside CI are recorded in doc/long_runs.rst and doc/crossings.rst. The
long tone at -3 dBFS (4096 cycles, commit dbdc9b4, extracted comparator,
transient runs without thermal noise) gives 67.08, 64.54 and 66.16 dB SNDR at
tt, slow_cold and fast_hot, against an aim of 66 dB before noise. After
+110% of full scale a step to +50% settles within 5% of full scale in 194,
210 and 190 cycles at tt, slow_cold and fast_hot (same commit). Both records
predate the reference fixture of 2.000 uA and the balanced DAC gate line,
and were not run again. The whole modulator at the six range crossings
(sources of commit 19ada1c) meets the span at four of them and misses it at
ff_hot_lo_wcs (144.08% FS) and ss_cold_hi_bcs (137.04% FS), where the DAC
gate current's drop across the filter and the 100 ohm source add; this is
listed in `signoff/pending` (doc/crossings.rst).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | shunt through 100 ohm per side, common mode 0 to 0.2 V, ±100 mV differential full scale |
| iref | analog | 2 uA drawn out of the pin by the chip: 0.6 V over a kit rppd of 300 kohm at tt by the kit model (w 0.5 um, l 590.5 um) at the IP's own corner, so that full scale tracks the input resistors; the gain follows 1/iref. On in power-down too |
| clk | in | 250 MHz, 50% duty, 50 ps edges. The DAC pulse lasts the high time, so the gain changes by 2% for each 1% of duty-cycle error at the pin |
| rst_n | in | asynchronous reset, active low; released while enable is high, it starts a burst as a rising enable does |
| enable | in | a rising edge starts a burst, a low level puts the IP to sleep at once |
| burst_len[5:0] | in | burst of 64 (burst_len + 1) data-valid cycles, stable from enable until 8 clocks after data_valid rises |
| dout | out | bitstream, changes after CLK rise |
| data_valid | out | high while dout is valid |

The chip puts the IP to sleep by lowering `enable`. The sleep starts at once,
with or without a clock: the pins gate `pd` and `data_valid` directly. While
`enable` is low the clock may keep running or stop. The clock generator and
every flop of the sequencer are gated, so the supply current stays at a few
microamps (`powerdown` with the clock stopped, `powerdown_clocked` with it
running), but at fast_hot it rises from 8.56 uA with the clock stopped to
11.81 uA with it running. Stop the clock in power-down on a hot die. A burst ends in power-down on its own,
and `enable` must fall before the next rising edge can start another. After
the chip's reference current starts, allow a few milliseconds before the
first burst, because the DAC's gate line is filtered at about 2 kHz.

## Using it

You need the tools of the `chip` machine: xschem, Magic, ngspice 45 with
XSPICE and Icarus Verilog's ivlng library, Icarus Verilog, Yosys with
`read_slang`, Python 3 with NumPy, and the IHP SG13G2 kit under `$PDK_ROOT`. The project's sign-off
tool is `signoff`; it is installed on the machine and is not part of this
repository. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Run the main job, the whole modulator converting two bursts at the typical
corner, with

    make run

which builds everything and prints the wake time, the span and the power.
Pass the tests with

    make test

and run the whole of CI (build, tests and `signoff run` on each configuration)
with `bash .ci/run`.

## Repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, the comparator and the top level `skashunt` in SPICE |
| `layout/` | the comparator's Magic script |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | the sequencer's ORFS settings and constraints |
| `model/` | the real-number loop model and its tone testbench |
| `benches/` | ngspice decks and the command benches in Python |
| `measure/` | bitstream measurements (triangular-weighted mean, tone amplitude) |
| `scripts/` | synthesis, place and route, netlist conversion and the bench clock generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | loop design, error budget, loop model, design review table, range crossings, long runs, performance, the sequencer's verification and place and route, and design notes |
| `tests/` | pytest tests, planted faults and test inputs |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy
of the project, and the check named below must then fail.

| fault | must fail | seen in a run |
|---|---|---|
| the ELD pair's drains drawn crossed (`eld_drains_crossed.patch`) | comparator LVS | LVS mismatch (`signoff run signoff/comparator.toml`) |
| the CMFB error diode M34 drawn 7.5 um long in place of 0.75 um (`cmfb_diode_long.patch`) | row `cmfb_phase_margin` | 11.3, 18.1 and 12.8 degrees at tt, slow_cold and fast_hot against 45 (schematic, the patched copy's run inside `signoff run signoff/skashunt.toml --only faults`, which was stopped before its clean run finished) |
| the phase counter loading the settle length for the bias phase and the bias length for the settle phase (`sequencer_phase_lengths_swapped.patch`) | row `sequencer_bench` | 288 failures at tt, bias 32 and settle 40 cycles with the wake still 75 (`signoff sim signoff/skashunt.toml sequencer_bench` on a scratch copy with the patch applied, not inside `signoff run --only faults`) |

The first cut of each leaf schematic was placed from a device list by a
one-off script that is not kept: every device stands on a grid with net
labels on its pins and no wires, and the reason for its size beside it. The
schematics are the sources from here on and are edited in xschem.
