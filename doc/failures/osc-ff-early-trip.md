# osc: single cycles trip early at ff

At ff the osc bench stopped with "periods spread by more than 500 ppm" (`signoff sim
signoff/daplo.toml osc --corner ff`, trap, reltol=1e-4, chgtol=1e-19, 5 ns maximum
step). In the run at CC=26, CF=41, CT=21 four periods read 312.585 ns and the fifth
310.003 ns, and in the run at CC=22, CF=32, CT=23 one period of five read 369.24 ns
against 371.67 ns. In both, X crossed 0.08 V on time but the reset rose 2.6 to 2.8 ns
early, about half a maximum step, and its width moved from 2.18 ns to 2.26 or 2.30 ns.
The trip is therefore placed by the time step and not by the circuit. The same
settings gave consecutive periods within 22 ppm at tt.

Not fixed yet: the ff figures were not measured. A shorter maximum step near the trip
or a tighter reltol at ff are the next settings to try.
