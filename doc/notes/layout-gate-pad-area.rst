Lone lower gate contacts
========================

The first build of the core had 72 metal1 areas under 0.083 um² (met1.6) in Magic's full rules (about 16:02). They were the lower gate contacts that the generator draws on every finger by default. The script joins only the upper contacts with its metal1 bar, so the lower ones stood alone.

The MOS devices are now generated with `botc 0`, which leaves the lower contacts out. A track that only one riser reaches was short of the metal3 area rule (met3.6) for the same reason, so every track is at least 1 um long.
