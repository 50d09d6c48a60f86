# Decoder too slow in its first sizing

The first decoder took 445 ps from rp to the far end of RWL, 723 ps from wp to WWL, and 968 ps from the end of wp to
WS back high, at ss (decoder bench). The critical transitions were resized, including the predecoder enable pull-up
and the pulsed input pull-up in dec_nand. ws_driver became NAND(selb, NOT wwl_far) and an inverter, which gives the
same function as the NOR form with two stages on the WS fall in place of four. The WWL inverter in ws_driver and the
inh NMOS in wl_driver are skewed to trip low, so both interlocks hold. The same figures became 411, 599 and 759 ps (decoder bench at ss, `signoff sim`, schematic).
