Loop model
==========

``model/skashunt_model.sv`` is a real-number SystemVerilog model of the
whole IP for the chip team's own simulations. Its ports are the IP's pins,
with the shunt inputs, iref and the supplies as ``real``. It contains the
sequencer's RTL unchanged, so pd, int_reset and data_valid follow the pins
exactly as in silicon, and it integrates the loop in a fixed number of steps
(16 by default) in each half clock period.

Equations
---------

All loop quantities are differential. vin is inp - inn.

=====================  ==========================================================
part                   equation
=====================  ==========================================================
passive integrator     (2 Cd + Ccm) dv1/dt = (vin - v1) / (Rsrc + Rin) - i_dac
Gm-C integrator        dv2/dt = wu (v1 + Vos) (1 - k3 (v1 + Vos)^2) - (wu / A0) v2,
                       v2 clipped at ±v2_max
coupling capacitors    dvac/dt = 2 pi f_ac (v1 - vac)
comparator input       y = v2 + g (v1 - vac) + Vos_cmp
decision at CLK rise   y above trip_one after a one, above trip_zero after a zero
regeneration           t = t_1mV + tau ln(1 mV / overdrive), the hold latch keeps
                       its value beyond regen_limit
RZ DAC                 i_dac = ±Idac (1 + pulse_error) (1 ± pulse_memory / 2)
                       while CLK is high, from the decision of the edge before
jitter                 each edge moves by a Gaussian of 1 ps rms, and the pulse
                       charge by Idac times the change of its width
front-end noise        white noise of 11.9 nV/rtHz at the shunt added to vin,
                       an estimate from ``.noise``
reset                  v1, v2 and vac held at zero while int_reset is high
=====================  ==========================================================

A parameter file given as ``+model_params=FILE`` (one ``name value`` a line)
overrides the defaults, and ``+model_seed=N`` seeds the jitter and noise.
An unknown name stops the run. The defaults are the design values of
doc/loop_design.rst and tt figures of the block benches, so they hold for tt
only. The latch time constant (60 ps) and the hold latch's limit (3.5 ns)
are estimates that no bench has measured yet, and Rin (1490 ohm) is the
value that puts the passive pole at 0.55 MHz.

First run
---------

``make model-tone`` runs a -3 dBFS tone at bin 31 of a 2^15-cycle record
(236 kHz) in Icarus through ``model/tone_tb.sv``, which forces the model's
pd and int_reset low once data_valid rises, so that one continuous record
outlasts the burst's 4096 cycles. ``model/run_tone.py`` takes the spectrum
with a Hann window in the 1 MHz band.

With the defaults (model, ``make model-tone`` on commit 8549bf6, seed 1), the SNDR is
71.84 dB, with HD2 at -88.56 dBc and HD3 at -86.29 dBc. Seed 3 gives
70.56 dB. With noise and jitter set to zero it is 82.30 dB, against 77 to
82 dB for the sampled calculation of the loop design. The run takes 13 s.

The model carries no harmonic yet. The transistor tone shows HD3 of -65.3
to -68.8 dBc (doc/long_runs.rst), and its mechanism and the parameters from
block runs at each corner are still to come, as is the ``model`` bench that
sets them.
