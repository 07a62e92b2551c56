# The ac bench indexed a one-point frequency vector

## Seen

The first benches/array_ac.sp took the angular frequency as
`2*pi*frequency[0]`. `signoff sim signoff/cdac_array.toml array_ac --corner
tt` stopped with "Error: indexing a scalar (frequency)".

## Cause

`ac lin 1 1k 1k` has one point, and ngspice holds a one-point
vector as a scalar, which takes no index.

## Fix

`2*pi*real(frequency)`, which also drops the zero imaginary part that
ngspice keeps on the ac frequency vector.
