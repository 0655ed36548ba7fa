Layout of the PFD and the charge pump
=====================================

The PFD and the ratioed charge pump are drawn by ``layout/pfd_cp.py`` as the
two leaf cells pfd and cp (``make layout`` writes ``build/gds/pfd.gds`` and
``build/gds/cp.gds``; the GDS is never committed). ``make layout-plot`` draws
``doc/layout_pfd_cp.png`` from them.

Drawing scheme
--------------

Each cell is a stack of rows. A row holds islands of one device type on a
common baseline, and each island is one diffusion chain written as net, gate,
net, gate, ..., net, so a NAND's stacked pull-down is one island with its
inner node shared. The transistors are drawn from the kit's rules (Activ,
GatPoly, Cont, Metal1, pSD and NWell), every finger with its own poly pad and
contact, and every row has its tap rail beneath it (a substrate tie under an
NMOS row, a well tie inside the well of a PMOS row), so no diffusion is more
than a few micrometres from a tie.

The wiring follows one pattern. Source and drain nets leave on Metal1 columns
to Metal2 tracks over and below the islands, gates leave through their pads to
Metal2 tracks above them, each net of a row on its own track. Nets join
between rows on vertical Metal3 trunks, one column each; a net with terminals
in one band only needs no trunk. Ports are labelled on their trunk or track.
Nothing here searches for a path: the track of a net is fixed by its row, and
its trunk by the middle of its terminals, moved sideways to the nearest free
column.

The MIM capacitors are the kit's cap_cmim cells. Each one's bottom plate
leaves through a Metal5 tab and its top plate through a TopMetal1 tab, TopVia1
and a Metal5 island, each down a via stack to the end of a Metal3 trunk. The
kick capacitors sit beside the control gates and switches that drive them; the
bypass capacitors sit beside and above the rows.

Matching
--------

The ratio Idn/Iup is set by the N1/N3 mirror, and the UP current by the P1/P3
mirror, so these are drawn as matched devices.

=====================  ==============================  ==========================
Devices                Fingers                         Arrangement
=====================  ==============================  ==========================
N1, N3, N5, Nb1        48 × 4.81, 32 × 5, 4 × 5, 4 × 5  interdigitated islands in
(L 0.5 µm)                                              two rows, the second the
                                                        first reversed
P1, P3 (L 0.5 µm)      64 × 5, 64 × 5                  as above
N1c, N3c, N5c          48 × 2.855, 32 × 3, 4 × 3       interdigitated, one row
P1c, P3c               48 × 3, 48 × 3                  interdigitated, one row
P1sw, P3sw             10 × 4.8, 10 × 4.8              alternating pairs on one
                                                        shared supply diffusion
N1sw, N3sw             6 × 4.76, 4 × 5                 interdigitated islands
=====================  ==============================  ==========================

The islands of each device are spread along the row as evenly as their counts
allow, and the second row of a mirror is the first one reversed, so that both
devices of a mirror share one centroid. Every matched row carries a dummy
finger at each end. A dummy's gate and both diffusions sit on the end net, so
it is off and LVS drops it as a shorted device.

N1 is drawn in 48 fingers of 4.81 µm (N1/N3 = 1.443, sized on the extracted
pair), so that both mirror rows hold whole four-finger islands; its fingers
are narrower than N3's 5 µm ones, as the switch N1sw's already were.

In the PFD, the two flip-flops and their buffers take mirrored rows, and the
reset NAND is split between the halves, each taking the devices of its own
input, so that clear_n and the two q_sharp nets load both sides alike.

Checks
------

signoff runs the kit's KLayout DRC deck and LVS (Magic's extraction against
the schematics in ``analog/``) on both cells in the configuration of the
drawn pair, and extracts them with capacitance only. The extracted pump
carries every finger as its own transistor. ``layout/merge_fingers.py`` merges
the fingers that share all four nets, the model, the length and the finger
width into one multi-finger device, as the schematics write them, and keeps
every parasitic capacitor.
