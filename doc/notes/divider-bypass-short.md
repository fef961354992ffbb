# Divider bypass capacitor shorted vout to fb

The first extraction of the drawn ldo_divider failed LVS with vout and fb shorted. We had taken the metal3 strip under the via3 column on the right edge of the cap_mim_m3_1 cell for the top plate and run it up to the vout bar. That strip belongs to the bottom plate. The generator's metal3 is one piece under the whole cell, and the via3 column only brings the bottom plate up to a metal4 strip of its own. The top plate is reached on the metal4 over the MIM area alone.

Fix: the top plate now leaves on a metal4 strap from the middle of the plate up to the vout bar, and drops to metal2 there through via3 and via2. The bottom plate goes to the fb bar on metal3 from its left edge. LVS matches, with the top plate on vout as the schematic's XCb gives.
