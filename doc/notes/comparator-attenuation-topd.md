# The comparator sees less attenuation than the model's TOP

## Seen

An .ac scratch run of the comparator on the extracted arrays at tt (plates
driven, top switches open, the first preamp) gave 0.832 from the plates to
TOP, the model's attenuation, but 0.794 from the plates to TOPD - TOP, what
the comparator decides on. With the preamp taken off both were 0.888.

## Cause

TOP's move swings the preamp's outputs by half the gain, and the pair's
drain-gate capacitance on the TOPD side pulls TOPD the same way. The model
holds TOPD at VCM plus its kT/C, so it refers the comparator's offset and
noise to VIN through 0.832 where the circuit gives 0.794: both 5 % low at
VIN. A larger gain or a wider pair widens the gap.

## Fix

The comparator benches measure their own attenuation, plates to TOPD - TOP,
in the same run, and refer their figures to VIN through it; the model
bench's vos_lsb and vn_rms_lsb use those of the offset and noise runs.

The model still holds TOPD at VCM plus its kT/C, but it no longer refers
the comparator through TOP. Its parameter file carries a_cmp, the offset
run's attenuation, and it decides on (V(TOPD) - V(TOP)) / a_top - vos /
a_cmp + vn_rms / a_cmp N(0, 1) > 0, in volts at VIN (design review V6). The
noise run measures the same attenuation within 0.14 % (0.7844 and 0.7855 at
ss, -40 C, seed 1; 0.7648 both at tt), and comparator_noise still reads
the noise run's own figure.

In the CI run of bb4fd74, with the preamp of the noise work, the agree
bench's block runs give TOP's attenuation as 0.794, 0.815 and 0.833 at ff,
tt and ss (0.55957 V input), and the comparator bench its own, plates to
TOPD - TOP, as 0.742, 0.765 and 0.786: 6 to 7 % less at each corner.

With a_cmp, `signoff sim signoff/bankcapsar.toml model --corner ss --at
temp=-40,125 --samples 20` gave sndr_model 58.716 to 60.146 dB, against
58.864 to 60.329 dB on the same seeds before: 0.10 dB lower on average at
-40 C and 0.16 dB at 125 C.
