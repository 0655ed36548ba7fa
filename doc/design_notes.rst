Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The
run that showed it is named where it matters.

Loop
----

Behavioural loop locked 240 ps off
  The first behavioural loop (``make loop-behavioural``) settled with the
  feedback 240 ps behind the reference, where charge balance with
  Idn/Iup = 1.2 and t_PFD = 200 ps puts it about 40 ps behind. The XSPICE
  flip-flops of the behavioural PFD kept their default output delays of 1 ns,
  so the reset pulse was 1.2 ns wide. Setting ``rise_delay`` and
  ``fall_delay`` of the ``d_dff`` model explicitly gave a locked offset of
  35 ps.
