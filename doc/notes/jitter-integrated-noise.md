# Per-device integrated noise from OSDI devices

ngspice writes two plots for each .noise run, the spectra and their integrals. In the integrated plot the total of a PSP device can be far off: the enable switch of the comparator's load (XMLS) was listed with 4.45 V rms at OUT while the whole output noise was 0.71 V rms. Its generators also repeat one name (flicker) twice, so one of the two is hidden when they are read by name.

The per-device spectra in the spectral plot are right. Their powers add up to the total output spectrum to within rounding at every frequency. The bench therefore writes the spectral plot as a raw file, takes the device totals from it, groups them by top-level instance, checks that the groups add up to the total within 0.1%, and integrates them itself.

The plots of a deck are numbered across analyses (op1, ac1, ac2, noise2, noise3), so the spectral plot is not always noise1. The bench selects it with `setplot previous` right after each noise run and checks its name in the raw file.
