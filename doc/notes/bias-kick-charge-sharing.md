# Bias kick shared charge between VBP and NG

The first kt_bias start-up closed one NMOS from VBP to NG while DET was low. At enable VBP sits at VDD and NG at ground, so the switch shared their charge at once and NG jumped to 0.54 V. The core then ran near 16 times its current and took about 15 us to come back, and the mirror output IR peaked at 7 times its final value.

The kick is now a current of about 50 nA from a long PMOS stack (XMPK1 to XMPK10) into NG only. It is released when a VBP unit carries a fifteenth of it, which needs the loop itself to have pulled VBP down, so the release no longer depends on the kick's own current.
