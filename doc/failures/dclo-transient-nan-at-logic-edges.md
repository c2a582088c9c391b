# dclo: transient runs stop with nan at the first logic edge

The oscillator deck stopped with "timestep too small ... trouble with node x" at the
first comparator trip (tt, 175 nA into 320 fF, trap, maximum step 6 ns), and
`signoff sim signoff/daplo.toml osc --corner tt` stopped 2.4 ns into its first run. With
ngdebug the failing node reads nan, and every smaller step fails after that.

Two cascaded lvt inverters on 0.45 V, driven by a 1 ns edge, reproduce it at tt with a
maximum step of 0.5 ns or more. The cause is the gate-tunnelling model (igcmod = 1 in
the kit cards): with igcmod = 0 the same pair passes at every maximum step from 1 to
20 ns, with trap and with gear.

The osc bench now runs every deck on a copy of the corner's card with igcmod = 0 on
all eight models (benches/models.py). The gate leakage left out is measured by bench
unit with the kit cards unchanged. A second fault made the periods scatter by the step
size (241 to 247 ns at a 5 ns maximum step): the default chgtol of 1e-14 C is far above
the charge of a fF node, so the truncation-error control never saw the trip. With
`.option method=trap reltol=1e-4 chgtol=1e-19` and a 5 ns maximum step, consecutive
periods agree within 30 ppm at tt (about 600 steps a cycle, osc bench).
