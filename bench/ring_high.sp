* shoclk ring: band 3 at the high tap alone, clock buffer and tile load as its load

.control
* Band 3 at the high tap ran at 701 to 1128 MHz over the three corners and both crossings (ring
* bench, extracted ring, CI run of commit 2dd58f5). The record runs again on a wrong estimate.
set points = ( 11 )
let start_expected = 700e6
let start_highest = 1.2e9
.endc

.include ring_records.sp
