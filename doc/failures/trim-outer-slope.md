# Bandwidth off its window where a band bends

On the redesigned oscillator the trim, which took each band's slope between the outer taps, gave
1.44 MHz at ratio 6 at typ (band 0, code 4) and 3.79 MHz at ratio 7 at fast (band 1, code 1,
1297 MHz/V at lock), and at slow every ratio took code 15, the top of the trim (blocks bench, CI run
of commit 2c1bc42). Two causes. The bands bend both ways: at fast band 0 steepens toward its top
and band 1 flattens above its middle tap, so the gain at lock lay 0.70 to 1.54 times the outer-tap
slope over the three corners. And the loop's gain over N at lock spans about 4.5 : 1 over the
ratios and corners (41 to 185 MHz/V per unit of N), while the plan's codes, (12 + 1.5 k), span
2.9 : 1, so no scale of the pump's current fits both slow and fast.

A half window's slope was tried first: it gave 1.86 to 2.22 MHz at typ and 1.99 to 2.27 MHz at slow,
but 1.42 MHz at ratio 9 at fast, where 450 MHz lies just below band 1's middle tap and the lower
half's slope is 1.5 times the gain there (blocks bench, hand runs of the three corners). The band
table now takes the slope at the target of the parabola through the three taps, which puts the
gain at lock at 0.79 to 1.20 times the estimate, and the pump's DAC has two sink fingers a code over
its base of eight, (35/100)(12 + 3 k) uA, 4.2 to 20 uA. The blocks bench then gives 1.66 to 2.22 MHz
at typ, 2.07 to 2.13 MHz at slow and 1.63 to 2.69 MHz at fast, with 59.7 to 62.7 degrees (hand runs
with the converter of commit 2c1bc42).
