# osc: current sweep at ss stops at X = 0.1 V

The current deck of the osc bench (every bit alone and all bits off, X held by a
source, abstol=1e-16) failed at ss in `signoff sim signoff/daplo.toml osc --corner
ss`. Two of the 55 sweeps stopped at X = 0.1 V after gmin stepping, source stepping and
the transient operating point, with "trouble with node vpark#branch" and "trouble with
node vhold#branch", so the ss figures were not measured. The same deck runs at tt in
about 40 s.

Both named sources drive gates only (PARK of the array, HOLD of the pulse generator),
so the trouble lies in nodes that their gates control. At -20 C the off currents are
about 13 times lower than at tt, and the floating middle nodes of the pulse generator's
NMOS stacks (rs1, rs2 and nand, held only by off devices) are the likely cause, as the
deselected array stacks were before. Not fixed yet: the deck can leave the pulse
generator out and account for the reset device's leakage separately, or start each
sweep from the previous solution.

With the stacked units the whole-array DC sweep no longer converges at any
corner (osc-dc-sweep-stacked-array), and the bench has dropped it together
with the pulse generator in its DC deck. The ss case is closed with it.
