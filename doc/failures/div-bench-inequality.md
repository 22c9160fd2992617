# Divider bench could not see a wrong count

The divider bench compared each count with `if count != n`. ngspice's control language has no `!=`, so it read `!` as a vector, warned that the vector was not available, and took the `if` as false, so a wrong count would never have added to count_errors. The sign-off run rejected the deck for the warning. The test now uses `<>`, and the first pass measures the top band's highest frequency at the corner and runs the divider at 1.2 times that, rather than at a fixed 1.2 GHz.
