# Layout

Every cell is drawn by `fitswing` from its device list, on the sg13g2_stdcell row template: CoreSite (0.48 um by 3.78 um), Metal1 rails 0.44 um wide centred on the horizontal edges, a substrate tie under VSS and a well tie under VDD, the NWell from 1.75 um up over the VDD rail, and a prBoundary (189/4, as the kit's cells use) equal to the LEF size. Rule values live once, in `src/technology/technology.hpp`, each under its name in "SG13G2 Layout Rules" (IHP Open Source, Rev. 0.4).

## Devices

A device is drawn as a diffusion strip of fingers of one width, with the gates at the contacted pitch of Cnt.a and Cnt.f (0.51 um at L = 0.13 um). An NMOS strip sits on the bottom of the kit's NMOS window (0.59 um) and a PMOS strip on the top of the PMOS window (3.18 um), so the gap between them holds the gate pads. Each pad is a contacted 0.30 um square of poly with Metal1 over it, at least 0.14 um from any diffusion (Cnt.e). Where the NMOS and the PMOS of a column share a gate net and a length, one pad and one poly line serve both. Otherwise each has its own pad, and the tool refuses sizes that leave no room for two pads between the diffusions. The fingers of M1 and M8 are joined by a poly bar with the pad beyond it, so the pad makes no notch with the fingers.

Source and drain straps are 0.21 um wide, so that a Via1 can land on any of them, and a strap over a single contact grows away from the pads to meet M1.d. Straps of VSS and VDD run straight to their rail. Facing regions of one net in neighbouring columns are bridged on Metal1.

Apart from the receiver's two inverters, different devices do not share diffusion yet, even where their nets would allow it, and a long channel is drawn as one straight gate. Every device of the DDCD is a column of its own, so sharing diffusion is the first place to gain area back.

## Wiring

The remaining nets are joined by a maze router on Metal1 and Metal2 with a 20 nm grid. It keeps every rule spacing to other nets (on Metal1 the 0.22 um of M1.e throughout), lands a via only where both metals fit around it, penalises bends, and prefers Metal2 because the straps crowd Metal1. Afterwards, gaps narrower than the spacing rule between two pieces of one net are filled, because they would be notches. If a net cannot be routed, the columns move apart by 0.24 um and the cell is drawn again.

## fitswing_ddcd_4

The DDCD is two rows tall. The lower row holds half of M1, the GN helpers (M2 to M7), the MOS capacitor M15 on XN and half of M8. The upper row is drawn upright with half of M1, the GP helpers (M9 to M14), the MOS capacitor M16 on XP and half of M8, and is then mirrored into place, so both outer rails are VSS and the NWell is one region across the middle VDD rail. M1 sits above M1 and M8 above M8, so that GN, GP and X cross the VDD rail on straight Metal2 lines.

## fitswing_rxen_1

The receiver is one row with three stages side by side: the NAND2, then MN1 and MP1, which drive Z2 from Z1, then MN2 and MP2, which drive Y from Z2. The NAND2 has MNEN and MNA on one strip and MPEN and MPA on another, and its output Z1 comes down between the EN and A pads. The two inverters share their VSS and VDD regions. MN2's strip starts a little to the right of a plain shared region, so that a wider diffusion keeps Gat.d from the other strip's gate and the Z2 pad keeps Gat.b from MN1's gate. The NAND2 and MN1 do not share a region, because the NAND2's NMOS strip ends in Z1 next to MN1 and its other end holds the EN pad.

All gate pads sit in one row, high enough for a Z1 strap to pass under it clear of MN1's drain contact. MN2's pad is moved off its gate away from Y, so Y is one straight strap. MN1's pad is moved over Z2's column, where the Z1 strap reaches it on Metal1 from the NAND2, under the A pad. Z2 therefore crosses that strap on Metal2, and it is the one net that the router joins.

Only the NAND2's length moves the stages apart, and its widths change nothing but its own strips. The cell is 7 sites wide (3.36 um) up to a NAND2 length of 0.20 um and 8 sites (3.84 um) at 0.25 and 0.30 um, over the whole width range of the sizing grid.

## Areas

| cell | area (um2) | from |
|---|---|---|
| fitswing_ddcd_4 | 83.46 | `signoff run signoff/fitswing.toml` of 2026-12-20 on 8 cores, figure fitswing_ddcd_4.area_um2, at the second driver loop's sizes (177.81 at the first loop's, 58.06 at the start sizes) |
| fitswing_rxen_1 | 12.70 | `signoff run signoff/fitswing.toml --only drc,lvs,pex,lef,original,abutment` on commit 645be59, figure fitswing_rxen_1.area_um2, three stages at the committed sizes (7.26 for the NAND2 alone) |
| sg13g2_buf_8 | 23.59 | the kit's LEF, SIZE 6.24 BY 3.78 |

The same run gives 15.8 fF of extracted wiring capacitance for fitswing_ddcd_4 (25.8 fF at the first loop's sizes, 13.8 fF at the start sizes), and the run on 645be59 gives 3.0 fF for fitswing_rxen_1 (figures wiring_fF).
