# WZ window at ff with the pins at their limits

The project's row wz_window holds the least gap between a WZ edge and the read window (pch_b at the control block,
50 % crossings) to 100 ps in the pattern bench. With the half-period stimulus the least gap was 105.7 ps at ff. Once
the pattern drove every pin at its 0.5 ns setup and hold limits, with the complement outside them, it fell to 99.6 ps
at ff (CI runs of 934694c and 742a4ff). WZ of a written 1 still falls about 833 ps after clk, and pch_b now rises 7 to
10 ps earlier, at 942 ps. Whether the inputs that switch 0.5 ns after clk move pch_b, or the 50 ps step places the
edges differently, has not been separated. At a 25 ps step the same stimulus gave 108.5 ps.

Attempts:
- pch_b's driver pull-up (read_ctrl M51) narrowed from 6.72 to 5.04 um, which delays the release. The gap at ff rose to
  123.6 ps and ss access to 3.31 ns, but the column slice at ff then showed a pch_rwl_margin of 6 ps (nominal) against
  its 30 ps row, because RWL's enable switches at the NAND's threshold while the margin is taken at 90 % of the slower
  pch_far. Not kept.

After read_enable was resized (doc/notes/pattern-ff-fine-step.md), which loads pch_far more, the least gap is
106.1 ps at ff (CI run of 2921c4a), and the row is met.

read_enable's later change (doc/notes/pch-rwl-margin-high-rc.md) lightened the far end of pch_b, which opens the
window a little earlier: 102.6 ps at ff in the CI run of fc5f527, still met.
