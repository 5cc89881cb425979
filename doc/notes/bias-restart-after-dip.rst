Bias stayed off after a supply dip
==================================

The start-up branch of the bias relied on the supply ramp. st was kicked up through the
32 fF MIM capacitor and held up only by the off-current of a minimum pfet, and it was
pulled down by xsdet, a copy of n2 on the gate line ng. A start from a supply at 0 V
worked, since every node began at 0 V. After a dip it did not. ng is the gate of a
diode-connected device and discharges only through that device's own falling current,
so 2 us after the supply collapsed it still held about 0.3 V, and xsdet sank more than
the ramp's kick could lift st with. With the bias and the DAC alone, the supply falling
from the corner's supply in 2 us, held at 0 V for 2 us and back on a 10 us ramp, the
reference current came back to 0.1 to 0.2 nA in place of 0.25 to 0.35 uA at tt, ss and
ff, and a dip to 0.5 V left tt at 19 nA. ff recovered from 0.5 V, 12.5 us after the
supply passed 1.4 V.

The kick is a reference only while the supply moves, so a detector that needs it cannot
decide in a state that a dip leaves behind. st now has a static pull-up that needs no
bias, a stack of four pfets of 0.42 x 15 um with their gates on vss. It gives about
50 nA at 1.4 V and 300 nA at 1.98 V over the corners, and xsdet, now 4 x 2 um, sinks four
times the current of n2, 0.5 to 0.7 uA once the core runs. Any state in which n2 carries
less than a quarter of the stack's current (12 to 75 nA, against 120 to 180 nA once
running) leaves st high and the injector on, whatever charge the gate lines hold. The
stack's current flows for good, about 0.3 uW at tt.

A longer stack would have cost less current, but the channel's transit time grows with
the square of its length. A first try with twenty devices (300 um) established its
current only after some 10 us, and at ss, 1.98 V the start-up then waited 6 us, fired
late and drove 84 uA into the gate lines. At 60 um the stack settles in about half a
microsecond. The kick capacitor was kept, since without it st rose only once the stack
conducted at about 1.2 V at ss, and the bias start-up took 4.98 us at ss against the
bias_startup row's 5 us (3.05 us with it).

With the bias and the DAC alone the DAC's charge current now settles within 2% 0.4 to
7.3 us after the supply passes 1.4 V on the way back, for dips to 0, 0.5 and 1.0 V at
tt, ss and ff and at the crossings ss at 1.98 V and ff at 1.4 V. The whole macro's row
brownout (benches/brownout.sp) holds the clock to the same terms.

When pd is added, it holds st at vss and cuts the stack with one series pfet, and the
kick capacitor's top plate moves from vdd to pdb, so that pd's release takes the same
path as a supply that returns.

The figures are from the schematic bias and DAC, in design-time decks that were not
kept and in ``signoff sim signoff/katro.toml bias`` at tt, ss and ff, from 12:25 to
12:50 UTC on 2026-12-26.
