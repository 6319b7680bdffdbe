# Ring sizing: 4 GHz at mid-window at fast and hot against 19 units at ff_cold

`make size` on 041fde5 found FF, 0.665 V, 125 °C with R and C +20% the slowest of the corners and crossings, 3.170 GHz on band 11 at mid-window against 4.859 GHz at ff_cold. There even band 15 runs at 3.835 GHz at mid-window, so the ring as drawn reaches 4 GHz at fast and hot only above mid-window, as the tuning plan intends. Asking for 4 GHz at mid-window there means 29.2 units or more, and the sweep's ratio of 1.533 then leaves about 19 units at ff_cold. The reach and spacing penalties pull against each other, and the search can't meet both.

The search stopped at 22 core fins with 2 starving fins, with its objective at 4.51 against 5.60 at the start. Ring power at 4 GHz, estimated by scaling with the units, fell 7.9%, and the search's own spacing estimate read 17.6 units at ff_cold. We tried the result on a copy of the schematic that was not committed. The crossing bench run by hand (`python3 benches/crossing.py --corner tt`) met every crossing row. The units check of the sizing script (`python3 benches/size.py --units 22 2 --corner ff_cold`, direct ring runs at mid-window on a netlist copy) put band 6 nearest 4 GHz at ff_cold with 19 units, just at the vco_units row's 19, against band 8 with 21 units at 24 fins, which agrees with the vco bench. The vco bench at ff_cold stopped on singular-matrix warnings in its static operating point, so vco_units was not measured there. So the schematic keeps 24 fins. A ring that must reach 4 GHz at mid-window at fast and hot needs a wider code or a smaller corner spread, not new fins.
