# loop: code search ran two simulations under a bench limit of one

Bench loop at tt with `--parallel 1` repeats bench osc's 3.2 MHz code search
before the flip probes. Its first round fits the band from two codes and ran
both transients at once, because bench osc sets its own count of runs (two)
and bench loop did not pass its limit on. Two corners started side by side
with one process each therefore ran four simulations at once. The ss run was
stopped and the tt run restarted with two processes.

Bench loop now lowers bench osc's count of runs to its own `--parallel`
before the search, so a bench never runs more simulations than it was given.
