# charge_pump: preset from 0 V misses the start wait

The preset switch is gated off while pd is high, so in power-down vctrl floats and can fall to 0 V. The model bench's start-up run now starts vctrl there and judges it against the preset voltage of the operating point. In `signoff sim` runs of the model bench on c40bda9, on the schematics, vctrl comes within 5 mV of the preset 262 ns after pd release at tt, 382 ns at ss_hot and 167 ns at ff_cold, against the controller's 256 ns start wait. The same start-up deck started from 0.2 V, run once by hand, gives 155, 213 and 104 ns. The earlier figures (119, 121 and 97 ns) compared vctrl with the end of a 300 ns run, which at tt still lay 4 mV short of the preset.

The switch drives vctrl, and C1 charges from it through R. R·C1 is 113 ns at tt and 163 ns at ss_hot, where R and C are both 20% high, and from 0 V vctrl needs about 2.3 of those time constants to come within 5 mV.

Not fixed yet, and no fix has been tried. The candidates are a preset switch on C1's own node, the preset held through power-down, or a longer start wait.
