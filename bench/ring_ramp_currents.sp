* converter's current into the extracted ring at vctrl = 0 and at band 0's low tap

vsupply vdd 0 {vdd}
vtune vctrl 0 0
vpd pd 0 0

* bias, converter in band 0, ring
xbias vdd 0 pd ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvtoi vdd 0 vctrl pd ibp 0 0 pdb legs psum shoclk_vtoi
vlegs legs nsum 0
xring vdd 0 pd pdb nsum psum clk_vco shoclk_ring

.csparam vdd_value={vdd}
.control
* low tap as in the ring bench's records
let taps = vector(2)
let taps[1] = 0.29 * vdd_value
let index = 0
while index < 2
  let value = taps[index]
  alter vtune dc = $&value
  op
  let current = 1e6 * i(vlegs)
  if index = 0
    echo "vctrl_zero_ua = $&current"
  else
    echo "band0_low_ua = $&current"
  end
  destroy all
  let index = index + 1
end
.endc
