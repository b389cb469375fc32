=====================================
4. Starved late line in block decks
=====================================

Three forms of the late line were run in a scratch deck (the early line at code 0 and the late
line at every code, each output on a fixed capacitor, a 20 uA bench bias, isolated edges and a
1010 run) at ss, 125 C and ff, -40 C. None went into the ``txdc`` bench, so this attempt has no
boost figure. The scratch decks were not committed, the record gives no command for them, and
the attempt is recorded at commit 0c1ce6b.

The next table gives the line window (late less early delay) at late code 3 for the line as
drawn and for each form.

=====================================================  ==============  ==============
Form                                                   Late 3, fast    Late 3, slow
=====================================================  ==============  ==============
Three stages, as drawn                                 0.595 UI        0.877 UI
Two stages, 13.5 fF plate load, snap-through devices   0.759 UI        1.247 UI
Two stages, twice the MOS ramp load, snap-through      0.922 UI        1.268 UI
Two stages, MOS ramp load as drawn, snap-through       0.648 UI        0.943 UI
=====================================================  ==============  ==============

The snap-through devices (a stacked pair from the ramp to each rail, gated by the stage's input
and by its restoring inverter) were meant to finish each ramp once it has crossed, but at the
slow corner late code 3 still came out 61 to 79 ps shorter in a 1010 run than after an isolated
edge with the larger loads. The starved part did not track better than the fixed part. The
plate load is 10 % larger at the slow corner and 10 % smaller at the fast corner, and the code 0
legs (375 uA a stage) are limited by the switches, so with twice the MOS load that code's late
delay spans 286 ps from fast to slow against 244 ps before. Removing a stage gained little,
because the early line's one stage already spans 120 ps between the corners and the window is
the difference of the two lines.

A window that tracks needs early and late lines of the same stages and load, with the codes set
by current alone. The late line was left as drawn.
