MAHSI datasheet
===============

MAHSI is a switched-current first-order lowpass filter that takes a
photodiode's current directly and gives a filtered current to an ADC
sampler. Its pole is set by a 6-bit code, and it wakes from power-down in a
few clock periods for each LED pulse. It is built on IHP SG13G2 with sg13_lv
devices only.

Operation
---------

The input node is held at VB, about 0.27 V at tt, in both clock phases, so
the photodiode sees a constant reverse bias. In phase 1 (CLK high) the input
cell samples the photocurrent together with the share 1 - a of the fed-back
current; in phase 2 the feedback cell copies the result. With a = code/64,

.. math::

   y(n+1) = x(n+1) + (1 - a)\,y(n), \qquad
   G_{DC} = \frac{64}{\mathrm{code}}, \qquad
   f_p = -\frac{\ln(1 - a)}{2\pi} f_{clk}

so an input above a times full scale clips. Code 0 is loaded as code 1. The
output current is valid at the end of phase 1, where the ADC samples it.

When EN rises, power-down is released at once. PREPARE rises at the second
rising clock edge, the phases start and the loop settles with no input.
RUN rises at the fifth rising edge, and from then on the input node joins the
input cell in every phase 1. A new code is loaded at the start of a phase 2
once two successive samples of the code pins agree.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IN
     - input
     - photodiode anode; held at VB while enabled, clamped to VSS in power-down
   * - OUT
     - output
     - filtered current into a virtual ground near 0.45 V (0.25 to 0.7 V)
   * - CLK
     - input
     - 250 kHz (low range) or 2 MHz (high range)
   * - EN
     - input
     - high to wake; low is power-down and clears the controller
   * - RANGE
     - input
     - low: 0 to 4 uA full scale; high: 0 to 32 uA
   * - CODE0 to CODE5
     - input
     - pole code, CODE5 is the most significant bit

Performance
-----------

The current figures, each with its corner, the testbench that made it and
whether it comes from the schematic or the extracted layout, are in the
results table of the README. The whole-filter testbenches simulate the
drawn blocks from their extracted layouts and the rest from the schematic.

Layout
------

The two memory cells with their OTAs and the MOCD are drawn; each passes
the kit's KLayout DRC with no error and matches its schematic in netgen.
The OTA is one cell, placed once beside each memory cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
   * - OTA
     - 44.4 x 27.2 um
   * - input cell
     - 92.4 x 132.2 um
   * - feedback cell
     - 148 x 143 um
   * - MOCD
     - 141 x 42 um

.. image:: img/input_cell_layout.png
   :width: 45%

.. image:: img/feedback_cell_layout.png
   :width: 45%

.. image:: img/ota_layout.png
   :width: 45%

.. image:: img/mocd_layout.png
   :width: 90%

The pictures are made by ``make pictures`` from the GDS that ``make build``
draws.
