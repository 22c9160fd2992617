* shoclk ring: each band at the window's taps, clock buffer and tile load as its load

.include ../spice/shoclk_bias.sp
.include ../spice/shoclk_vtoi.sp
.include ../spice/shoclk_ring.sp
.include ../spice/shoclk_core.sp
.include ../spice/shoclk_clkbuf.sp

.param fraction=0.48
.param band1=0
.param band0=0

* supply
vsupply vdd 0 {vdd}

* control voltage as a fraction of vdd, through the pump's output resistance
vtune tune 0 {fraction*vdd}
rtune tune vctrl 1k
ctune vctrl 0 1p

* controls through 1 kOhm
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vpd pd_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpd pd_source pd 1k
vbias_pd bias_pd 0 0

* bias, ring, buffer and the tile's clock-tree load
xbias vdd 0 bias_pd ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvco vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
xbuffer vdd 0 clk_vco vdd clk shoclk_clkbuf
cdivider clk_vco 0 10f
cload clk 0 200f

.option method=trap
.control
set wr_vecnames
set wr_singlescale
* the window's taps only; the blocks bench measures the whole tuning table
let fractions = vector(2)
let fractions[0] = 0.29
let fractions[1] = 0.667
let band = 0
while band < 4
  let bit1 = floor(band/2)
  let bit0 = band - 2*bit1
  alterparam band1 = $&bit1
  alterparam band0 = $&bit0
  set band_text = "$&band"
  let point = 0
  while point < 2
    let value = fractions[point]
    alterparam fraction = $&value
    reset
    tran 20p 48n
    set point_text = "$&point"
    wrdata ring_band{$band_text}_point{$point_text}.data v(clk)
    let point = point + 1
  end
  let band = band + 1
end

* top band at the rail, for the divider's margin
alterparam band1 = 1
alterparam band0 = 1
alterparam fraction = 1
reset
tran 20p 48n
wrdata ring_highest.data v(clk)

* lowest band on keep-alive alone
alterparam band1 = 0
alterparam band0 = 0
alterparam fraction = 0
reset
tran 50p 400n
wrdata ring_keepalive.data v(clk)
.endc
