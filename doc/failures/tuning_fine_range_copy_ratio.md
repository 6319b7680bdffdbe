# Fine range: the V-to-I copy ratio rises at the top of the window

To meet the fine-range rule we widened vi_stage's fine part, copying the current of a 33 or 36 kΩ resistor four times over nine or ten base units, with iref tipped toward PTAT. With po and its copies at 100 nm, a scratch DC sweep of the vi_stage deck outside CI read a slope spread of 30.9% over the window at ss_hot (row 25%), and 116% at fast and hot with 0.665 V. The slope rose at the top, where po loses its source-drain voltage while the copies keep theirs at vbn, so each copy carries more than po. Node x still followed vctrl within 4 mV there.

Lengthening po and its copies to 300 nm at 32 fins fixed the CI corners (vi_stage bench 11.9, 15.0 and 15.9% at tt, ss_hot and ff_cold). At 400 nm the spread moved to ss_hot and the slow-and-cold crossing again, and 24 fins at 300 nm did the same, so the length is a narrow optimum rather than a cure. The same change held x within 12 mV of vctrl at the top of the window on FF at 125 °C, against 82 mV at 100 nm.
