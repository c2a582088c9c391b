# d_cosim output port wider than 32 bits hangs ngspice

The d_cosim wrapper of the tracker logic first carried its outputs as one
34-bit port (lock, loss_of_lock and the 32 CT bits). With that port,
benches/cosim_demo.sp never left its first output event: ngspice showed every
output at 0 after the operating point and was still running after 300 s,
while the same deck completes in about 8 s with the fix.

The Icarus shim of d_cosim (ivlng, ngspice 45) keeps one 32-bit value word for
each port and builds its bit mask as `1 << (bits - 1)`. For 34 bits the shift
is undefined, the mask misses the changed bits, and the loop that reports
changed bits to ngspice never ends.

benches/loop_logic.sv now has two output ports, {lock, loss_of_lock} and
ct[31:0]. Icarus keeps the declared port order, so the d_cosim instance still
lists one output vector, [lock loss_of_lock ct31 ... ct0], exactly as before.
No port of the wrapper may be wider than 32 bits.
