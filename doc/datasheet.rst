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
     - high to wake; low is power-down
   * - RANGE
     - input
     - low: 0 to 4 uA full scale; high: 0 to 32 uA
   * - CODE0 to CODE5
     - input
     - pole code, CODE5 is the most significant bit

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Behaviour
   * - Power-down
     - EN low
     - Every analog block is off, IN is clamped to VSS, OUT carries no
       current. The controller's rail is switched off by a header that EN
       closes, its outputs are clamped low, and only the always-on inverter
       that makes PD and the clock gate's input see the clock.
   * - Wake
     - EN rising
     - The bias starts at once. The controller's power-on clear releases
       about 26 to 41 ns after EN (block run of the power switch,
       ``benches/blocks/logic_supply.sp``, three corners), PREPARE rises at the second rising clock
       edge after that release, the phases start and the loop settles with
       no input at code 63, whatever the code pins, so its standing current
       stands before RUN. RUN rises at the fifth rising edge, the loaded
       code takes over, and from then on IN joins the input cell in every
       phase 1.
   * - Run
     - RUN high
     - The filter follows the recursion above. The output is valid at the
       end of phase 1, where the ADC samples it.

An EN that rises less than the clear's delay before a rising clock edge
moves PREPARE and RUN one edge later, which adds one period to the wake-up.
The controller also clears at power-up, so a supply that ramps with EN high
starts the filter without an EN low.

A new code is loaded at the start of a phase 2 once two successive samples
of the code pins agree. A write loads 2.6 to 4.5 periods after its last bit
lands (``logic`` bench, 40 skewed writes). The bits of one write must land within three periods of each other:
the code is then always either the old or the new one. Code 0 is loaded as
code 1. RANGE acts within a nanosecond in either mode, and HI stays low while
EN is low.

Performance
-----------

The table below gives every row of the specification and of the project's
own sign-off, with its limit, the worst figure over the corners and where it
came from. Whole-filter figures come from ngspice runs of the whole circuit,
with the OTA, the two memory cells and the MOCD simulated from their
extracted layouts (capacitance only) and the bias generator, phase
generator, output mirror and power switch from the schematic; the sign-off
report calls them schematic because the top level is one. Rows marked open
are listed in ``signoff/pending`` with their reason.

.. include:: figures.rst

Plots
-----

Each plot names the run that made it.

.. image:: img/step_responses.png
   :width: 100%

.. image:: img/gain_pole.png
   :width: 100%

.. image:: img/wake.png
   :width: 100%

``make plots`` makes the three plots from the records of a sign-off run at
tt (``scripts/datasheet_plots.py``), and ``scripts/datasheet_figures.py``
makes the table from the run's reports.

Chip-level model
----------------

``model/mahsi_model.sv`` models MAHSI for chip-level simulation in Icarus
Verilog. It contains the controller's RTL, so EN, RANGE and CODE act as on
the chip. Once a clock period, at the end of phase 1, it updates

.. math::

   y(n+1) = g\,x(n) + L\,y(n) + c, \qquad g = 1 + r, \qquad
   L = (1 + r)\,K(\mathrm{code}) - r, \qquad c = (1 - L)\,y_0

where K is the MOCD's KEEP ratio, r the input cell's residue and y0 the
offset. The input is clipped to 0 to full scale, and the gain error and a
polynomial nonlinearity act at the output. The output is 0 until RUN and
drops to 0 when EN falls.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - clk, en, range_hi
     - logic
     - CLK, EN, RANGE
   * - code[5:0]
     - logic
     - CODE5 to CODE0
   * - iin
     - real, A
     - photocurrent into IN
   * - iout
     - real, A
     - output current, valid at the end of phase 1

.. list-table::
   :header-rows: 1

   * - Parameter (suffix ``_high`` or ``_low``)
     - Ideal
     - Meaning
   * - full_scale
     - 32e-6 or 4e-6
     - full scale, A
   * - keep_N (N = 1 to 63)
     - 1 - N/64
     - MOCD KEEP ratio at code N
   * - residue
     - 0
     - input cell's residue r
   * - gain_error
     - 0
     - output gain error
   * - offset
     - 0
     - output at zero input, A
   * - nonlinearity_K (K = 2 to 5)
     - 0
     - output coefficient of (y/FS) to the power K
   * - wake
     - 0
     - analog wake-up after EN, s

The ``model`` bench writes a parameter file (``model_params.txt``) for each
corner from block simulations of that corner. To use the model, compile it
with your testbench, the controller and the kit's cell models, and pass the
file at run time (without one the model is ideal)::

    iverilog -g2012 -gno-specify -o sim your_tb.sv model/mahsi_model.sv rtl/controller.sv \
      $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
      $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
    vvp -n sim +params=model_params.txt

The model's timescale is 1 ns / 1 ps. In the sign-off run named in the
table its pole agrees with the transistors' within 5 % at codes 8 and 32 at
tt and ff_hot, but not at code 63 or at ss_cold, and its offset parameter
is left at 0.

Controller
----------

The controller is synthesisable SystemVerilog on the kit's standard cells.
It runs from a rail of its own that EN switches on, so in power-down only
the always-on inverter that makes PD and the clock gate's input see the
clock. A self-checking Icarus testbench around the model and the controller
(``make logic``) checks wake-ups with EN in eight phases of a period, EN
dropped for 10 ns and for four periods, 40 code writes with skewed bits, a
bit that flips for less than a period, code 0, range changes while running,
and a power-up with EN high that fails on any unknown output after the
clear. The controller goes through the stock OpenROAD flow (``make flow``)
with no routing or antenna violation and, with a 5 % derate, positive setup
and hold slack at the kit's slow and fast corners (figures in the table).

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
     - 51.2 x 30.2 um
   * - input cell
     - 92.4 x 132.2 um
   * - feedback cell
     - 148 x 139 um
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
