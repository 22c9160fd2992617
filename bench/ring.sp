* shoclk ring: each band at the window's taps, the top band at the rail and keep-alive alone, clock buffer and tile load as its load

* middle=1 adds every band at the middle tap, about a quarter more CPU; off in CI
.param middle=0
.csparam middle_taps={middle}

.control
* points of ring_records.sp in the order run, each sized from those before it
if middle_taps = 0
  set points = ( 0 2 3 5 6 8 9 11 12 13 )
else
  set points = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 )
end
let start_expected = 100e6
let start_highest = 200e6
.endc

.include ring_records.sp
