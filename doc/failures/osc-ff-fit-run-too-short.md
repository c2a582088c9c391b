# osc: a band 0 fit run at ff ends with fewer than two periods

With the finer cell of nmos_sram switches, bench osc at ff stopped with
"fewer than two whole periods after settling (2 edges)" in its first fit
run (band 0, CC 19, CF 34, CT 21). The oscillator ran normally: 12 rising
edges at 304.6 ns a period. The run had been made 3.80 us long for the
guess of 3.84 MHz (ten settling periods, four judged and 0.6 of slack), and
after ten left-out edges two were left.

## Cause

The guess that sets a fit run's length takes C_X as 330 fF times cscale
(0.8 at ff), but the drain capacitance of the arrays, which is most of C_X,
does not scale with cscale. At ff the band 0 fit runs therefore run about
14 % slower than their guess. With the cell of commit bc7074a the same run
gave 13 edges at 302.8 ns, one edge from the stop; the new cell's 0.6 %
longer period took that edge away. The whole CI run of commit 5366ffe, whose
driven finer twin also added diffusion to X, stopped bench osc and bench
model at ff with the same message, which this explains; its stop at tt
("osc_tran_retry: ngspice exited with 1") is a different one and was not
traced.

## Fix

A run whose length comes from the guess (a fit run) is made for 0.8 times
the guessed frequency, about three periods more. Runs after the fit take
their length from the fitted model, which is within 0.05 to 1 % at the codes
it searched.
