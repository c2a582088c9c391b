# ldo: lightly damped ringing at mid load

With the tail bias taking a copy of the pass current (1 lvt fin against 32) straight into
the leakage bias diode, a load step from 10 to 20 uA at ff rang at about 240 MHz and took
about 40 cycles to decay (0.12 mV peak to peak 50 ns after the step, 0.01 mV after 150 ns).
This came from a 1.5 us run with 20 ps steps on the ldo bench deck, schematic. Four sense
fins made it a steady 10 mV oscillation. Without the sense device it decayed within 40 ns.

The sense path is positive feedback around the pass gate. At low frequency the current mirror
cancels a change of the tail current, but above the mirror pole a larger tail pulls the gate
further down.

A 100 fF capacitor on the shared diode damped the ringing but held the start-up at ss for
more than 2 us, because the leakage bias of about 1 nA had to charge it. The sense current
now has its own diode and tail device, with 50 fF on that diode. Steps of 1 to 2 uA, 10 to
20 uA and 50 to 100 uA at tt, ss and ff then decayed below 0.003 mV within 350 ns. The cost
is droop on the 10 nA to 100 uA step, which rose from 37 to 66 mV at tt, from 85 to 182 mV at
ss and from 19 to 29 mV at ff (`signoff sim signoff/daplo.toml ldo`, schematic).
