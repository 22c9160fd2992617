* shoclk ring: band 3 at the high tap alone, clock buffer and tile load as its load

.control
* Band 3 at the high tap ran at 700 to 1120 MHz over the three corners and both crossings (ring
* bench, extracted ring, hand runs of commit e0940e8). The record runs again on a wrong estimate.
set points = ( 11 )
let start_expected = 700e6
let start_highest = 1.2e9
.endc

.include ring_records.sp
