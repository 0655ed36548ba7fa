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

Stacked mirrors and cascodes
----------------------------

Every mirror finger of the pump (P1, P3, N1, N3, N5) shares its drain
diffusion with one finger of its cascode, so an island reads source, mirror,
drain, cascode, output, cascode, drain, mirror, source. The two fingers keep
their own widths: the drain diffusion is drawn at the mirror's width over its
contact and steps down 0.20 µm before the narrower cascode gate, and the
cascode's channel is aligned with the top of the mirror's, so its output
column, its gate pad and the tracks it needs stay in the upper part of the row.
The drain current passes straight through the diffusion, so each drain
diffusion of p1d, p3d, n1d and n3d needs only one contact, at the bottom of the
island, and the drains of a row are joined by a Metal2 spine that runs along
the bottom of the islands. The other columns of these rows keep their lowest
contact 0.55 µm above the island's edge, clear of the spine, and the tap rail
keeps 2 µm from the islands' poly ends instead of 0.6 µm. The gate tracks of a stack row
are drawn at twice the usual pitch, and so are its source and drain tracks
where the row has room for them. The trunks of p1d, n1d, p3d and n3d are
placed before all others, and no other trunk comes within three pitches
(1.44 µm) of them.

N5's drains (n5d) share a row with the n3d spine, so they keep full contact
columns to a track of their own.

The drain holders XHp and XHn are one island each, placed in the middle of the
first P1 row and the first N1 row. The holder's drain sits on the spine of the
node it holds, and its source goes to a track of that row and from there to
its own trunk. The source nodes are set by ``HOLDER_P_SOURCE`` and
``HOLDER_N_SOURCE`` in ``layout/pfd_cp.py`` (today p3d and n3d), so tying a
holder to another node of its diode branch, such as p3s, takes that name in
the script and the same change in ``analog/cp.spice``. A small kick capacitor
on p1d or n1d would be one more ``Capacitor`` entry, whose plate trunk then
joins the spines.

Matching
--------

The ratio Idn/Iup is set by the N1/N3 mirror, and the UP current by the P1/P3
mirror, so these are drawn as matched devices.

=====================  ==============================  ==========================
Devices                Fingers                         Arrangement
=====================  ==============================  ==========================
N1 with N1c            48 × 4.81 with 48 × 2.855       two rows between the two
                                                        N3 rows, the second the
                                                        first reversed
N3 with N3c, N5 with   32 × 5 with 32 × 3, 4 × 5 with   two rows at the outer
N5c, Nb1               4 × 3, 4 × 5                    edges, interdigitated,
                                                        the second reversed
P1 with P1c            64 × 5 with 64 × 2.25           two rows between the two
                                                        P3 rows, as for N1
P3 with P3c            64 × 5 with 64 × 2.25           two rows at the outer
                                                        edges
P1sw, P3sw             10 × 4.8, 10 × 4.8              alternating pairs on one
                                                        shared supply diffusion
N1sw, N3sw             6 × 4.76, 4 × 5                 interdigitated islands
=====================  ==============================  ==========================

The rows of each mirror are ordered N3, N1, N1, N3 (and P3, P1, P1, P3) and
centred on one axis, so N1 and N3 share one centroid across the rows and along
them, and so do P1 and P3. Every matched row carries a dummy finger at each
end. A dummy's gate and both diffusions sit on the end net, so it is off and
LVS drops it as a shorted device.

N1 is drawn in 48 fingers of 4.81 µm (N1/N3 = 1.443, sized on the extracted
pair), so that both N1 rows hold whole islands of four fingers; its fingers
are narrower than N3's 5 µm ones, as the switch N1sw's already were. P1c and
P3c are netlisted as 64 fingers of 2.25 µm (144 µm as before, once 48 fingers
of 3 µm), so that each P1 and P3 finger has a cascode finger beside it.

In the PFD, the two flip-flops and their buffers take mirrored rows, and the
reset NAND is split between the halves, each taking the devices of its own
input, so that clear_n and the two q_sharp nets load both sides alike.

Wiring of the pump's inner nodes
--------------------------------

The table gives the wiring capacitance of each node, that is the sum of the
Cw capacitors on the net in ``build/extracted/merged/cp.spice`` after ``make
extract`` (Magic's capacitance-only extraction of the drawn cp), before the
stacks (the layout at commit 6736b26, when P1 and P1c sat in separate rows
joined on Metal3 trunks) and after them (commit dbddec0).

======  ======================  =====================
Net     Separate rows (fF)      Stacked (fF)
======  ======================  =====================
p1d     131.3                   17.7
n1d     114.9                   14.4
p3d     136.8                   19.5
n3d     77.0                    13.7
p1s     125.5                   71.5
n1s     101.3                   56.5
out     88.1                    70.2
g1p     56.5                    55.1
g1n     61.6                    47.7
sw_p    62.7                    56.5
sw_n    59.9                    51.9
up_on   29.8                    32.3
======  ======================  =====================

At commit dbddec0 the largest parts of p1d are 6.1 fF to vdd (mostly the
n-well under the spine) and 5.9 fF to p1s (the source columns that the spine
crosses and the contact pads beside them), and of n1d 4.8 fF to n1s and 4.7 fF
to vss. The lighter sw_p moves t_inv: the pump bench
on the drawn pair gives t_inv 39.19, 56.05 and 28.02 ps at tt, ss_hot and
ff_cold against 40.18, 57.34 and 28.73 ps at commit 6736b26 (``signoff run
signoff/pfd_cp.toml`` at each commit).

Checks
------

signoff runs the kit's KLayout DRC deck and LVS (Magic's extraction against
the schematics in ``analog/``) on both cells in the configuration of the
drawn pair, and extracts them with capacitance only. The extracted pump
carries every finger as its own transistor. ``layout/merge_fingers.py`` merges
the fingers that share all four nets, the model, the length and the finger
width into one multi-finger device, as the schematics write them, and keeps
every parasitic capacitor.
