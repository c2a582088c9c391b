# ldo: no disabled operating point at ss with an sram enable pull-up

With the pass-gate pull-up of the regulator changed from slvt to a 1-fin
sram PMOS, bench ldo at ss (`signoff sim signoff/daplo.toml ldo --corner
ss`, schematic) stopped in ldo_enable_start.sp. The transient operating
point, solved with EN low, ended with every node at nan and "Timestep too
small; initial timepoint: trouble with node vrefin". The DC sweeps, the load
steps and the pulsed line steps before it had run, all with EN high.

The sram device is the weakest pull-up that the kit offers at -20 C, and
with the regulator disabled the pass gate and the OTA nodes are then held
by little more than leakage, which Newton did not resolve.

The same deck run alone in a scratch folder at ss with the pull-up as a
1-fin rvt or lvt PMOS reached its operating point and ran its 2 us to the
end. rvt was kept, because it leaks about 60 times less than slvt at ff,
which is what the rail-step fix needs.
