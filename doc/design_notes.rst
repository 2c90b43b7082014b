Design notes
============

These notes keep what the simulations showed while MAHSI was designed: each
failure with its cause and its fix, the places where the design departs from
the plan, and the run time of every testbench. Every figure names the run
that made it.

Kit behaviour
-------------

Device width is not a free scaling factor
   With the PSP models of the kit (ngspice, tt, 27 C), an ``sg13_lv_nmos`` of
   W = 16 um, L = 2 um and one finger carries 17 times the current of a
   W = 2 um device at the same bias, while W = 16 um with ``ng=8`` carries
   exactly 8 times (pMOS, W = 32 um against 4 um: 4.75 times with one finger,
   8.0 times with eight). Every matched ratio in MAHSI is therefore set by the
   finger count at a constant finger width (2 um for the nMOS bias units,
   4 um for the pMOS bias units). Run: a DC operating point of the three
   devices at VGS = 0.26 V, VDS = 0.3 V.

Junction areas
   The kit's MOS subcircuits compute source and drain areas and perimeters
   from ``w`` and ``ng`` whenever ``as`` is zero, so the schematics carry
   junction capacitance without explicit ``as``, ``ad``, ``ps`` and ``pd``.

Failures and fixes
------------------

Bias mirrors 10 % off in the low range
   The first bias reference was a plain diode-connected device, whose VDS
   (0.25 V) differed from that of the cascoded copies (0.13 V). In weak
   inversion at L = 2 um the copies carried 10 % less current than the
   reference at tt. The references are now wide-swing cascoded, so the
   reference device sees the same VDS as every copy, and the error fell to
   3 % in the low range and 0.3 % in the high range (operating point of the
   bias fixture, tt).
