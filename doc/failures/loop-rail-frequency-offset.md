# loop: oscillator faster on the regulator than on the ideal rail

At the 3.2 MHz codes found by bench osc at tt (CC = 345, CF = 38, CT = 19,
312.5 ns on an ideal 0.45 V rail), the whole analog top ran at 307.4 ns
with the regulator in place, 1.6 % fast, and the same deck with an ideal
rail gave 312.5 ns again. VREG sat at 0.449 V. 1.6 % is fourteen times the
span of the finer array, so a lock run started from those codes cannot lock.
The cause is not found yet. The lock run now measures the free-running
frequency of the whole top at the found codes and corrects the search target
by the ratio before it starts.
