Deep n-well spacing and the n-well ring tap
===========================================

Magic's full rules, run in batch on the first build of the core (`drc check` on build/layout/katro_core.mag, about 16:02), found these errors around xn: the deep n-well lay within 4.5 um of the n-wells of the neighbouring PMOS devices (nwell.7), the riser of the n-well ring's tap came within 0.015 um of the riser of xn's guard ring (met2.2), and the tap had too little local interconnect around its diffusion contact (li.5) and too little metal1 around its mcon (met1.5).

xn is now placed with 6.5 um of clearance on either side, the tap's riser sits at the left end of the tap, and the tap's local interconnect and metal1 extend past their contacts by 0.08 um and 0.1 um. The same check then found no error.
