# Source and sink mismatch with device mismatch

In the fixed-seed mismatch run at typical (seed 2) the source ran 4.3 to 4.8 % above the sink at every tap and trim code, against a few percent allowed. The sink units (2 by 2 um) and the source PMOS (40 by 1 um) ran in weak inversion, so the threshold mismatch between the main and replica branches came through at about 28 per volt. The sink units are now 2 by 8 um and the sources 80 by 2 um, and seeds 1 to 3 now give at most 0.9 %. The reference divider moved from 5/9 to 7/12 of vdd to restore the nominal current.
