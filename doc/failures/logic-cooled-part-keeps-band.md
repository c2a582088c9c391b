# Cooled part relocks in the band it had

The ff case cooled_part_other_band locks hot in the large band, cools the
part until the band choice would take the small band (drift -0.977), and
expects the relock to end in the small band. Since the relock keeps the band
when it falls back to the coarse SAR (review LA-4), the coarse SAR in the
large band found CC = 5338 and locked there, so the
case reports that the band did not change.

The large band does reach at that drift. The band choice prefers the small
band only because it tests the large band at CC = 6144 and keeps it only
when it is still fast there.

The same case also ends 0.41 % off. The trial offset is held in fine LSBs as
measured at the cold-start code (CC 38), while the trial bias is a fraction
of the period, so at CC 5338 the same bias is about 140 times as many fine
LSBs. The tracker then starts far from the flip, and at that code a finer
step is about 10 ppm, so lock_detect declares lock on noise before the code
arrives. No change was made to the design, and the case stays as a listed
miss. An offset scaled by the code at which it is applied would remove the
second cause.
