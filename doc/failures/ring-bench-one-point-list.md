# Short ring deck could not index a vector of one point

The drawn ring's deck first set its one record with `compose points values 11`. ngspice keeps a vector of length one as a scalar that can't be indexed, so `points[order]` in `bench/ring_records.sp` failed with "indexing a scalar (points)", every line that used the point failed after it and signoff voided the run (`signoff sim signoff/shoclk_ring.toml ring --corner typ`, first version of the deck). A deck now sets its points as a list variable, `set points = ( 11 )`, which `$points[n]` and `$#points` read at any length; the full deck's ten points gave the same figures to the digit as before (same command on `signoff/shoclk.toml` at typ).
