# Charge sharing after the enable switches were added

Adding the cp_en series switches to the vctrl paths alone moved the net charge per cycle with equal 300 ps pulses from 0.0 to -0.60 fC at the low tap and from 0.15 to 0.65 fC at the high tap (typical, trim 6), about 30 ps of static phase error. The sink and source drain nodes then sat at different voltages when steered to vctrl and to the dummy node, so each switching event shared charge with vctrl. Matching series switches in the dummy paths restored the balance to -0.11 and 0.19 fC.
