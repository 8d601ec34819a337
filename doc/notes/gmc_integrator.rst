Gm-C integrator design notes
============================

Figures in these notes come from ``signoff sim`` runs of the named benches on
the schematic, unless a note says otherwise.

Slow wake-up from large gates
-----------------------------
Large matched gates charged from the 10 uA bias current made the first cut
wake in more than 600 ns. Shorter mirror devices, a 20 uA vbp diode and a
divider-based v2 reference brought tt near 250 ns. Kick capacitors from pd to
vbp and from pdb to ``bias`` now move both lines most of the way at the pd
edge, which removed 50 to 70 ns of dead time.

Common-mode settling after reset
--------------------------------
The first two-stage CMFB slewed its 1.7 pF zero capacitor with about 1.75 uA,
and the reset-time preset of the load gates was 35 to 80 mV off its final
value, so the output common mode drifted for 100 to 200 ns after reset fell
(257 ns at tt and 399 ns at slow_cold in ``startup``). The loop was replaced by
a single-stage current-mode CMFB that stays closed through reset and needs no
preset. ``startup`` now gives 110, 131 and 136 ns at tt, slow_cold and
fast_hot.

PMOS-only preset switch
-----------------------
At slow_cold a PMOS switch passing about 0.4 V stayed off. It was replaced by
a transmission gate, and later removed with the preset.

Supply path through the preset switch
-------------------------------------
With reset high during pd, the preset switch joined the vbp pull-up to the
vcmfb pull-down. The switch was gated by pd as well, and later removed.

Leakage of the wide mirror in power-down
----------------------------------------
A 32 um mirror device leaked 1.3 uA at fast_hot in pd. A series switch that is
off in pd stacks it.

Excess phase of long cascodes
-----------------------------
4 um NMOS cascodes gave about 138 degrees of excess phase at the unity-gain
frequency. 2 um is the compromise between DC gain and phase.

CMFB offset at slow_cold
------------------------
The sense tails ran out of headroom at slow_cold and 1.08 V and left a -35 mV
common-mode error. The second stage was made to balance a copy of x against a
copy of y, which removed it.

DC gain at fast_hot
-------------------
The input pair was nearly in triode at fast_hot (39 mV of margin, folding node
at 0.28 V) and the DC gain was 51.6 dB. Lowering the folding node by 30 mV
gave 52.7 dB with 67 to 78 mV of margin at the three corners.

Feed-forward stage bench lost its corner
----------------------------------------
Once the real Gm-C integrator drove the comparator in ``ff_op``, its
integrated test signal moved the summing nodes and hid the high-pass corner.
The bench now holds the Gm-C inputs at rest.
