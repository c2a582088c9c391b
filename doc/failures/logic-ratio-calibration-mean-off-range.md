# Ratio calibration on a mean taken away from the flip

The first calibration of Q, R and the trial offset took each mean after a
fixed wait of tracker decisions. With the fit's noise at tt (seed 1 of
benches/model_loop_tb.sv) it gave Q = 3 and R = 3 against 4.69 and 5.93, and
at the ss fit without noise Q = 8, R = 3 and an offset of -8 fine LSBs
against -45.6.

Two causes were found by logging the calibration phases. After each code
step of the calibration the tracker had to walk to the new flip at one
finer unit a decision, and with noise it had not arrived when the mean
began. At ss the first mean began while the tracker was still walking the
trial bias itself (about 270 finer units, with CF and CC steps on the way),
and lock was not declared until some 800 REF cycles after reset.

Each code step now moves CT by the shift of the flip that it expects, the
first wait counts only once lock is declared, and a CF or CC step of the
tracker during the first mean starts that mean again. The ss fit without
noise then gives Q = 7, R = 6 and an offset of -45 fine LSBs.
