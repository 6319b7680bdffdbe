# vi_stage: input tail without a level in power-down

In power-down iref is pulled to ground, so the n tail device is off, and with vctrl low both n input devices are off as well. The tail node tn then had no device that conducts, and the operating point of vi_stage with cgm_bias, pd high and vctrl at 0 V failed at SS, 0.665 V, -40 °C with R and C -20% (gmin and source stepping failed).

A minimum n clamp gated by pd now ties tn to vss in power-down and is off while the stage runs. The same operating point converges at both ends of the passives at SS and -40 °C and at FF and 125 °C, and the vi_stage bench at tt gives 22.67% and 6.71% against 22.66% and 6.71% before.
