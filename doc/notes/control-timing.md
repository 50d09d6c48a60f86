# Control delays far over the timing budget

The first whole-macro run at tt put pch_b high 2.3 ns after clk and WZ low 1.3 ns after clk, against a plan of about
1.1 and 1.0 ns at ss. Three causes were found in the control cells:
- write_ctrl delayed the write pulse by four long-channel stages (600 ps at tt) where the flops' clock-to-output from
  ck is about 220 ps;
- read_ctrl started the read pulse eight long-channel stages after ck;
- the precharge driver and the WZ enable driver used multi-finger devices that fall into weak model bins (see
  multi-finger-bins.md).

Fix: two long-channel stages for ck_late, two more for the read start (so that WZ of written 1s is still low before
pch_b rises), and single-finger output devices. The pattern bench at tt then gave a read access of 2.0 ns with the
least gap between a WZ edge and the sensing window at 288 ps (`signoff sim`, schematic, before the replica change).
