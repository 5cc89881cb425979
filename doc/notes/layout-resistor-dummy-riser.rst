Floating dummy end of the resistor array
========================================

The first extraction of the drawn core failed LVS with one res_high_po more than the schematic and an unmatched net at (27.575, 0.565) um, the lower end of the left dummy segment (`signoff extract signoff/katro_core.toml katro_core`, about 16:03). The right dummy was open at its lower end in the same way, which LVS did not report because the last segment of R is joined there.

The dummies of R are tied to vss by a metal2 riser that picks up both of their ends and the guard ring. The script started that riser at the upper end, because the coordinates of the lower end were overwritten before the riser was recorded. The riser now starts at the lower end's via, and LVS matches.
