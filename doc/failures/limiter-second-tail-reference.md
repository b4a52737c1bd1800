# Second limiter tail near saturation with its bases on vin

## What failed

With the second pair's bases biased from vin through rppd, as the first pair's are, a 700 mV run at 3.0 V, -40 C (wcs) with 220 uA of reference current put the second stage's tail at 297 mV of forward VBC, against 300 mV for reference_tolerance_vbc. At 180 uA and 3.6 V, -40 C its pair reached VCE 1.474 V. These were design runs of the schematic limiter with the extracted core, outside the committed benches.

## Cause

The tail's forward VBC is vbt less the pair's common emitter. The second pair runs its devices at 0.5 mA against 0.25 mA in the first pair, so its emitter sits about 20 mV lower at -40 C, and its base current drops another 8 mV in the bias resistor. vbt rises with the reference current, so the 220 uA case has the least room. Raising vin would take the first stage's tail over VCE 1.45 V at 3.6 V, 125 C. Feeding the second bases from VCC through a resistor raised them, but the current it pushed into vin (about 2 kohm of source) moved vin by 70 mV and the first stage with it.

## Fix

The second pair has its own reference: vin's divider law, (1 - k) VCC + k Vbe, from 13.4k and 15.6k over one diode at 0.1 mA. Its bases sit 48 mV above vin at 3.0 V, -40 C and about vin at 125 C, where the larger base current drops more. The tail's VBC then falls to 242 mV at 220 uA and the pair's VCE at 180 uA, 3.6 V to 1.40 V (design runs as above). Taking the second pair's base current off vin raised vin by 22 mV at 125 C, which the first stage's loads absorb (limiter-hot-vbc.md).
