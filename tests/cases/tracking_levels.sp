synthetic arrays whose top-plate time constant follows the input level

* INPUTS
* as in the tracking bench, through 1 ohm
vinput_pos vinp_level 0 0.6
vstep_pos vinp_source vinp_level pulse(-5m 5m 50n 1n 1n 1 2)
rinput_pos vinp_source vinp 1
vinput_neg vinn_level 0 0.6
vstep_neg vinn_source vinn_level pulse({step_neg} {-step_neg} 50n 1n 1n 1 2)
rinput_neg vinn_source vinn 1

* ARRAYS
* One plate of 1 pF, its top drained to ground with a time constant that runs
* linearly from tau_low at an input of 0.3 V to tau_high at 0.9 V.
.subckt array vin level top tau_low=100n tau_high=100n
rwire vin bottom0 1
cplate bottom0 top 1p
btop top 0 i = v(top) * 1p / (tau_low + (tau_high - tau_low) * (v(level) - 0.3) / 0.6)
.ends
xdac_pos vinp vinp_level top_pos array tau_low={pos_low} tau_high={pos_high}
xdac_neg vinn vinn_level top_neg array tau_low={neg_low} tau_high={neg_high}
