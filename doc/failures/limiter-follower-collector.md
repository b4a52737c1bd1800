# Limiter follower collector resistor

## What failed

The first limiter gave each output follower its own 600 ohm rppd collector resistor, about the common-mode drop at 1 mA. With the core's three follower pairs as the load, a 700 mV input at 24 GHz took the follower to VCE 1.81 V and a forward base-collector bias of 540 mV at tt (3.3 V, 27 C, a design run of the schematic outside the committed benches). One shared 320 ohm resistor for both followers took out most of that swing, but with 1.4 mA per side it gave VBC 588 mV at 3.0 V, -40 C (wcs) and 711 mV at 3.6 V.

## Cause

The load is about 65 fF per output (three 150 fF coupling caps into their bases, plus wiring). Slewing it at 24 GHz takes about 2 mA, so a follower biased at 1 mA is nearly cut off on every falling edge and carries twice its bias on every rising edge. The collector resistor passes this on, and the collector moves by hundreds of mV against a base that only moves by dV. A shared resistor removes the differential part, but its drop still grows with the follower current, which rises with VCC through the rppd pull-downs. A drop that keeps VCE under 1.45 V at 3.6 V is then too large for VBC at 3.0 V.

## Fix

The follower collectors now sit on the load top, so they share the common-mode resistor with the pair. A follower can then see at most dV + Vbe across it and never a forward base-collector bias beyond the small overshoot of an off collector. Its current adds to the common-mode drop, which the bleed design takes into account (see limiter-cm-bleed.md). In design runs outside the committed benches, with 700 mV in, the followers are at VCE 1.07 to 1.17 V at 3.6 V and VBC at or under 0 mV at 3.0 V, -40 C.
