* shoclk ring: every band at the middle tap at -40 and 125 C, at the corner's own supply

.control
* Band 0's middle tap ran at about 250 MHz at typical; each band's estimate comes from the band
* below it. A wrong estimate costs a second run of that record.
set points = ( 1 4 7 10 )
set temperatures = ( -40 125 )
set suffixes = ( cold hot )
let start_expected = 250e6
let start_highest = 500e6
.endc

.include ring_records.sp
