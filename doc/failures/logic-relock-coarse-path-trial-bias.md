# Coarse relock over its budget once the fits carry the trial bias

With the trial bias of bench trial in the fits (17.8 finer units at tt), the
noiseless relock from a coarse step took 52 update cycles at tt against the
specification's 32. The coarse and fine SARs of the relock run in trials,
which read slow by the bias, so the fine SAR left the injected flip about
three fine LSBs below the trial flip. The CT search in trials then found the
trial flip, and the tracker walked about 18 finer units, with CF steps at the
end of the range, before lock was declared.

The cold start now measures the trial offset (section 5.1 of the control
logic document), and the relock moves the fine SAR result by it before it
turns injection on and searches CT. With the offset applied and the same
probe sequence as the finer-range relock (first sign, CT probe, then the
search) the count was 34. The first sign and the CT probe were then dropped
after the SARs, because the offset leaves the flip within 12 to 27, which a
4-bit search from 12 covers, and the first fine trial is now launched at the
edge that ends the coarse SAR. The noiseless count is 31 at every fit.
