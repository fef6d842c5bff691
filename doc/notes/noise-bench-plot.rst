Noise bench wrote no file
=========================

After a ``noise`` analysis ngspice leaves the integrated-noise plot
current, so ``wrdata noise.txt inoise_spectrum`` found no vector and the
bench wrote nothing. The measurement then failed on the missing file, as it
should. The deck now selects the spectrum plot with ``setplot previous``
before it writes.
