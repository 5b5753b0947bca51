# Long NMOS leakage at ff_hot

At ff, 70 C and 1.32 V, a low-voltage NMOS with its gate at ground and 1.32 V across it leaks about 3.4 nA at W/L = 0.3u/1u and 1.6 nA at 1u/10u, because the long devices have the lower threshold. The minimum device (0.15u/0.13u) leaks 0.29 nA. The first pull-down and boost switches in kt_bias leaked about 3 nA each into DET, TMR and IREF, which raised the mirror reference at ff_hot from 13 nA to 17 nA.

Switches that hold a full supply across them while off are now minimum size. Series switches (XMNRS, XMNRE) open the MN2 and IREF paths while EN is low.

The standard cells inside kt_bias still leak about 25 nA in all at ff_hot with EN low (1.8 nA at tt). The specification's current row applies at tt only.
