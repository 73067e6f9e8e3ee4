Ringing on ref in the whole-circuit transients
==============================================

The first read of the ref pin's current in the dc bench showed up to 9 uA that changed sign at
every time point for microseconds after each switch kick, with ref moving by 0.9 mV in step, and
charges of up to 112 fC over 110 ns after a phase-line edge. This is the trapezoidal rule on a
stiff node. The bench drives ref through 100 Ohm, and with time steps far longer than that
node's time constant the rule's error changes sign at every step and does not decay. The
offset and dc decks now integrate with gear, which damps it, at the same cost.

With gear the ref current is one short pulse at each switching edge. In the dc bench at tt
(1 mV at 0 V common mode, schematic, ``signoff sim signoff/yarrow.toml dc --corner tt``), every
handover has four such edges: the incoming stage's zr falling and in rising, and the outgoing
stage's in falling and zr rising. Each moves 1.6 to 2.4 fC through the ref pin, two of each
sign, so the net charge of a handover stays within 0.15 fC. The largest pulse peaks at 40 uA
and lasts about 50 ps, a height set by the bench's 100 Ohm. The dc bench prints the peak as
ref_peak_ua and the largest charge of one edge as ref_charge_fc. The 4.0 mV of transient_mv,
read as out - ref, is this pulse on ref. On the changed input stage, whose input-switch drivers
are 4 um long, the same run gives 0.86 fC, 5.1 uA and 0.50 mV.
