# Metal3 landing too close to the divider's MIM plate

With the top plate on metal4, the metal3 landing under the vout bar sat 0.5 um above the bottom plate of the bypass capacitor. DRC failed on both decks: capm.2b_a in the kit's KLayout deck (1.2 um from bottom-plate metal3 to other metal3) and capm.11 in Magic (1.34 um from the MIM cap to unrelated metal3).

Fix: the vout bar is placed 1.3 um above the bottom plate, which grew ldo_divider from 15.4 to 16.2 um in height. Any metal3 that the top cell runs near the capacitor needs the same clearance.

The same rule caught the fb return from the tap switches, which first climbed to the switch rows on metal3 beside the plate's upper left corner (capm.11 in Magic). fb now crosses the vout bar on metal1 from its own bar and turns to metal3 more than 2 um above the plate.
