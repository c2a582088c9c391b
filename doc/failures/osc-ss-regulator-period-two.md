# osc: regulator swings every other cycle at ss

At ss both fitting runs of bench osc on the regulator stopped with "timestep
too small; trouble with node vrefin" (`signoff sim signoff/daplo.toml osc
--corner ss`, CC = 4685, CF = 38, CT = 17 at 1.49 us and CC = 7031, CF = 34,
CT = 16 at 0.60 us, 1 ns maximum step). Repeated at 0.5 ns, they stopped at
2.98 us and 1.42 us, the second after a false root with X at -122 V and VREG
at -12.5 V.

The periods before the stop alternate: 300.8, 294.6, 301.1, 295.7, 300.4,
296.2, 300.1, 296.5 and 299.9 ns at CC = 4685. VREG at the start of each
reset alternates with them (449.13, 449.98, 449.09, 449.93, 449.26, 449.88,
449.35 and 449.85 mV), so the regulator answers each reset with a swing that
has the opposite sign one cycle later and shrinks by only about a tenth a
cycle. At tt the same swing halved every cycle (osc-regulator-ringing-spread).
The swing alone keeps the spread of the periods far above the bench's
500 ppm, and the run ends on a false root at VREFIN, the input of the
regulator, before it settles.

On an ideal 0.45 V rail the run at CC = 7031 settled at once (204.95 ns,
periods within 5 ppm), and a copy of the bench run by hand outside signoff
with the ideal rail in place of the regulator finished at ss with every
code-space row met. Those figures are not rows of the regulator.

Not fixed. The regulator needs more damping at ss under this load (a
periodic dump of about 48 fC at 2.6 to 3.8 MHz). The ss rows of bench osc
are not measured.

The swing itself is mended in the regulator: the sense-diode filter went from
50 fF to 400 fF, and the periods of the same code at ss then spread by 193 ppm
in place of 6198 ppm (doc/failures/ldo-ss-output-peaking.md). Bench osc at ss
still stops, now at the comparator trips alone, at 1 ns and at the 0.5 ns
repeat, with VREFIN only the node that ngspice names
(doc/failures/ldo-vrefin-trouble-node.md).
