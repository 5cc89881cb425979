Probe names in the extracted core
=================================

The split and jitter benches probe the Schmitt trigger's clamp centre as
v(xkatro.xcore.xschmitt.vr). On the extracted core the split bench at ss failed with
"no such vector xkatro.xcore.xschmitt.vr" (``signoff sim signoff/katro.toml split
--corner ss --samples 0``, 17:57, extracted core), because the extraction is flat and
names that net xschmitt_vr. Nets that the core labels in its top cell (vcap, ix, up,
upb) keep their names. The benches now take the flat name whenever the netlist holds no
katro_schmitt subcircuit.
