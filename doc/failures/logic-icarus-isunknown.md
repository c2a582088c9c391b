# $isunknown of a concatenation is wrong in Icarus 13

The running check of tests/logic/tracker_tb.sv first tested its outputs with
`$isunknown({ct_count, decision, ...})`. Every case failed with "unknown
output", although every bit printed as 0 or 1.

In Icarus Verilog 13.0, `$isunknown` applied to a concatenation can return a
true value for a fully known operand. A five-line module (a 6-bit, a 1-bit and
a 32-bit variable, all known) showed the `if` branch taken on the known
two-operand concatenation and a result of 1 for the three-operand one.

The benches count x and z bits with an explicit loop over the bits
(unknown_bits in tracker_tb.sv), and the reset case uses the same function.
