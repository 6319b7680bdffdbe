# cgm_bias: start-up device stayed on when cold

With the first start-up sizes, the temperature sweep at tt read 5.70 µA at -40 °C against 5.00 µA at 125 °C, a spread of ±6.8%, although the core and CTAT branches alone were flat within 1%.

The pull-up MS2 (l=200n) was stronger than MS3 could pull down when cold, so the sense node sat at 0.33 V. MS1 stayed partly on and added current to the core's diode side.

MS2 is now l=500n with one fin and MS3 has eight fins at l=20n. The sense node stays below 10 mV at every temperature, and the spread at tt fell to ±0.6%.
