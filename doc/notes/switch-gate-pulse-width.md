# Pulse width through the switch gate taper

With a 1 um and 2 um first inverter and a taper of 2.5, every inverter of the six-stage chain had 10 to 90% edges of 50 to 65 ps at the typical corner, and 55 to 75 ps at the slow corner. A 90 ps trapezoid at the input no longer reached full swing after inverter 2 and vanished by inverter 4. An inverter whose edge is close to the pulse width does not reach the rail before the trailing edge arrives, so every stage narrows the pulse further and the chain has a sharp cliff instead of a fixed offset.

The first inverter was raised to 2 um and 4.8 um, the taper lowered to 2.2 and the p/n ratio set to 2.4, which equalises the edges. Inverters 5 and 6 are skewed against the pulse (inverter 5 with a high switching point, inverter 6 with a low one) and trim about 10 ps at the typical corner, so the four stages ahead of them carry a pulse of 100 ps or more. The input width needed for 90 ps at the switch gate and the slope of the gate width against the input width were as follows, with an ideal 40 ps trapezoid into the driver.

| corner | input width | driver output | gate width | slope |
|---|---|---|---|---|
| tt | 111 ps | 100 ps | 90 ps | 1.7 |
| fast | 103 ps | 97 ps | 90 ps | 1.2 |
| slow | 147 ps | 123 ps | 90 ps, peak 0.94 V | 5.4 |

The slow corner is still on the cliff. Through the whole taper, a full-swing pulse at the switch gate there is at least about 120 ps wide, and a fixed input width cannot hold the gate width within 8 ps over the corners. Holding 90 ps at every corner needs either a pulse width at the shaper output that follows the corner, or the pulse formed after the taper.
