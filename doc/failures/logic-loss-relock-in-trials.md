# Relock after a loss of lock ran the probes as trials

When the relock probes were moved to injection, a loss of lock still left
tracking with INJ_EN low and TRIAL high, as the trial probes had needed. The
injected probe sequence then judged no group, and the tt case
loss_of_lock_and_relock found no lock within 600 REF cycles.

A loss of lock now keeps injection on and enters the probes directly, with
the first decision two REF edges later. The case passes again.
