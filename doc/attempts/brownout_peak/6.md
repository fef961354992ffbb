# Brown-out peak, attempt 6: XMtf2 as three wide units

XMtf2, the ff2 tail source, was drawn as three units of W 2, L 1 in place of twelve of W 1, L 2, for less saturation voltage while vin climbs back.

| Figure | Value |
|---|---|
| brown-out peak, ss_res_low, 1.98 V, 85 C (mV) | 223.3 |

No other row moved. Rejected, because the peak still missed 200 mV. Figure as recorded in the note on brown-out recovery, schematic.
