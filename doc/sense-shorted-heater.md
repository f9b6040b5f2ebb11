# Sense copy in a shorted heater

## What failed
In a 10 Ohm short the sense copy read far more than I(HTR)/100. A copy of the operating-area bench at code 32 and VCTRL = 0.85 V (signoff sim on fc4429b, schematic blocks with the extracted core) gave the copy 75, 54 and 109 uA at tt, slow and fast, against heater currents of 2.33, 2.37 and 2.51 mA. Above about 8 IU the core's output exceeds Ictrl at VCTRL = 0.30 V, and the power loop then turns the driver off, and whether power returns once the short is released then rests on the pairs' offset. On that cell the recovery bench still gave power back after the short at slow and fast and at 0.30, 0.60 and 0.85 V. The w=40 copy of the note on the sense sink in triode would carry about four times as much at the same G.

## Cause
V(HTR) is about 30 mV in the short, and the sink cannot pull X that low. The conveyor's output G then rises to its rail, and the copy follows G, not the sink's current.

## Fix
An NMOS diode of w=10 l=2 from G to Y holds G at V(HTR) plus a threshold. The same bench on the new cell gives the copy 12.9, 10.2 and 16.8 uA in the short at tt, slow and fast, and the diode passes under 2 nA over the operating area.

The recovery bench on the new cell gives the power below after the short is released (signoff sim, `--at vctrl`). The short current is 2.19 to 2.54 mA, and the open heater's peak to peak rose from 0.012 to 0.018 V before to 0.018 to 0.042 V, within its 0.1 V.

| VCTRL | slow | fast |
|---|---|---|
| 0.30 V | 0.225 mW | 0.267 mW |
| 0.60 V | 0.944 mW | 1.131 mW |
| 0.85 V | 1.951 mW | 2.331 mW |
