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

RESULTS_TABLE

## Using it

You need the tools of the `chip` machine: xschem, ngspice 45 with XSPICE and
Icarus Verilog's ivlng library, Icarus Verilog, Yosys with `read_slang`,
Python 3, and the IHP SG13G2 kit under `$PDK_ROOT`. The project's sign-off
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
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks and the command benches in Python |
| `measure/` | bitstream measurements (triangular-weighted mean, tone amplitude) |
| `scripts/` | synthesis, netlist conversion and the bench clock generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | loop design, design review table, performance and design notes |
| `tests/` | pytest tests, planted faults and test inputs |
