.. ------------------------------------------------------------------------------
.. control.rst     control logic, datasheet section
.. ------------------------------------------------------------------------------

=============
Control logic
=============

1  Design
=========

The control logic (module ``vga_control`` in ``rtl/vga_control.v``) sets the
codes of the VGA. It holds the gain code, a table of 32 compensation codes
indexed by the gain code, a calibration mode in which the compensation code
comes from a register of its own, and the sequencer of the restore gate. It is
plain synthesizable Verilog-2005 without initial blocks, clocked on the rising
edge of a 10 MHz clock, and every register takes its reset value from the
asynchronous active-low reset alone.

GAIN drives G4 to G0 straight from its register, and RESTORE comes from a
register of the sequencer. The compensation code is selected from the table or
from CAP without a register, so C2 to C0 can glitch for a few gate delays in
silicon when GAIN or MODE changes.

The ports are listed in the table below, in the order of the module.

===========  =========  =====  ======================================================
Port         Direction  Width  Description
===========  =========  =====  ======================================================
clk          input      1      10 MHz clock, rising edge
rst_n        input      1      asynchronous reset, active low
write        input      1      register write strobe, sampled on the rising edge
addr         input      6      register address
wdata        input      5      write data
rdata        output     5      read data of addr, combinational
restore_req  input      1      a rising edge starts the restore sequence
gain         output     5      G4 to G0
cap          output     3      C2 to C0
restore      output     1      RESTORE gate
===========  =========  =====  ======================================================

2  Registers
============

A write takes the low bits of wdata that the register holds and ignores the
others. The registers are given in the table below.

=====  ========  =====  =====  ===========================================================
Name   Address   Width  Reset  Description
=====  ========  =====  =====  ===========================================================
GAIN   0         5      0      gain code, drives G4 to G0
MODE   1         1      0      1 selects CAP in place of the table
CAP    2         3      7      compensation code in calibration mode
LUT    32 to 63  3      7      entry 32 + k is the compensation code of gain code k
=====  ========  =====  =====  ===========================================================

The compensation code is CAP when MODE is 1 and entry GAIN of the table when
MODE is 0, so in normal operation it follows every change of GAIN.

Addresses 3 to 31 are not used. A write to them is ignored and they read 0.
While a write to GAIN is held by the sequencer (section 3), a read of GAIN
returns the code that drives G4 to G0, not the held one.

3  Restore sequencer
====================

The sequencer samples restore_req on every rising clock edge, and a high
sample after a low one starts a sequence. The edge that takes the high sample
is called edge 0 below, and cycle n is the clock period that follows edge n.

=============  =======  ===================================================
Cycles         RESTORE  Sequencer
=============  =======  ===================================================
0 and 1        low      blanking
2 to 21        high     gate, 20 cycles (2 us)
22 and later   low      idle, a new edge is taken again from edge 23 on
=============  =======  ===================================================

The sequencer is busy from the sample after edge 0 up to and including edge
22. A write to GAIN that is sampled while it is busy is held and lands on edge
22, together with the release of the gate, so the gain never changes while
the loop is closed. The last held write wins, and a write sampled on edge 22
itself wins over a held one. A write on edge 0 lands at once. Writes to MODE,
CAP and the table are never held.

A rising edge of restore_req while the sequencer is busy is ignored, including
one on edge 22. restore_req that stays high starts nothing more, and a request
that is already high when reset is released does not count as an edge. A reset
ends a running sequence and drops a held write.

4  Table file
=============

The calibration writes the table of each part as ``data/cap_lut_<part>.mem``,
and every loader reads the same format. It is readable by ``$readmemh``.

=================  ==============================================================
Line               Form
=================  ==============================================================
comment            starts with ``//`` in the first column, anywhere in the file
data               one octal digit 0 to 7, optionally followed by spaces or tabs
                   and a ``//`` comment
=================  ==============================================================

There are exactly 32 data lines, and data line k (counted from 0) holds the
compensation code of gain code k. Blank lines are refused, as are a digit
followed by anything but spaces and a comment, an 8 or 9, a hex letter and a
second digit. Line ends may be LF or CR LF, and the last line end may be
missing. A file written by ``format_table`` begins as follows.

::

    // part tt
    1  // gain  0
    4  // gain  1

``kulver_gain.control.read_table(path)`` returns the 32 codes as a tuple and
raises ``TableError`` (a ``ValueError``) with the file and line for a missing
file, a blank, garbled or extra line, or fewer than 32 data lines.
``format_table(codes, header_lines)`` writes the text, with each header line
as a comment and the gain code as the comment of each data line.

The testbench task ``load_table`` (``tests/rtl/table_loader.vh``) applies the
same rules with ``$fgets``, checks the whole file before its first write, and
then writes the 32 entries through the register port. It ends the simulation
with ``$fatal`` and the file and line when it refuses a file.

5  Co-simulation model
======================

5.1  Build
----------

ngspice runs the logic through its d_cosim code model, with a model compiled
by Verilator. ``make cosim`` writes ``build/cosim/vga_control.so`` from the
RTL with ngspice's ``vlnggen`` script, run in ``build/cosim`` as
``ngspice -b vlnggen -- --build-jobs 2 rtl/vga_control.v`` (absolute path).
The target is part of ``make`` and of CI.

vlnggen returns status 0 even when Verilator or the compiler fails, so the
target clears the folder first and fails when the library is missing
afterwards. It also fails when the compile lines are missing from
``build/cosim/vlnggen.log`` or hold ``-march=native``. The compile lines show
``-Os -fpic -faligned-new -fcf-protection=none`` and Verilator's warning
switches, without any ``-march`` or ``-mtune``. The link (``g++ --shared``
with ``-pthread``) is run by the script and does not appear in the log.

5.2  Port bits
--------------

d_cosim numbers the bits of its instance nodes in the order that the model
declares them. The inputs and the outputs form two lists, each in the order of
the module's ports, and each bus goes from its MSB down. The lists are given
in the table below.

=========  ===================================================================
Nodes      Bits, first node first
=========  ===================================================================
inputs     clk, rst_n, write, addr5 to addr0, wdata4 to wdata0, restore_req
outputs    rdata4 to rdata0, gain4 to gain0, cap2 to cap0, restore
=========  ===================================================================

The order was read from the headers that vlnggen wrote (``inputs.h`` and
``outputs.h``) and is checked against them by a test. The co-simulation test
of section 6 drives every address and data bit and checks every pin, so a
wrong order fails there as well.

5.3  Stimulus and netlist
-------------------------

``kulver_gain.control.Stimulus`` writes the ngspice d_source file that drives
the logic's inputs. Its program is a list of steps in whole clock cycles. Each
cycle sets its inputs at its start and has its rising edge half a period later
(50 ns at the default period of 100 ns), so every input change lies half a
period away from the rising edges. The steps are given in the table below.

========================  ===========================  ======================================
Step                      Cycles                       Returns
========================  ===========================  ======================================
``reset(n)``              n with rst_n low             nothing
``write(address, data)``  one with write high          edge at which the register takes data
``load_table(codes)``     32 writes to 32 to 63        edge of the last write
``idle(n)``               n                            nothing
``request_restore()``     one with restore_req high    edges at which RESTORE rises and falls
========================  ===========================  ======================================

A program must begin with reset, because the model's outputs stay low until
the first clock edge. For a write to GAIN that the sequencer holds, write
returns the releasing edge. A restore request that the logic would ignore,
during a sequence or in the first cycle after reset, is refused with
``StimulusError``. ``save(path)`` writes the file and returns its absolute
path.

``cosim_netlist(library, stimulus, vdd="vdd")`` returns the SPICE lines of
the d_source instance, the d_cosim instance and one dac_bridge that drives
G0 to G4, C0 to C2 and RESTORE between 0 and the parameter named by vdd
(``{vdd}``). The library and the stimulus file are given by absolute paths,
because the benches run ngspice in their own folders, and paths with spaces
are refused. Digital nets are named ``ctl_`` and the bit name. A deck can hold
one such instance.

A pin changes 1 ns after its clock edge (the d_cosim output delay) and ramps
for 1 ns, so it crosses half supply 1.5 ns after the edge. The ramp is short
against the 100 ns clock and the 10 ns lower limit of the rise time, so every
change is complete long before the amplifier responds, and it keeps the
transient solver away from the very small steps of an ideal step. The driver
inverters of the gain and compensation switches reshape the edge in any case.
The restore gate's own charge injection depends on the edge rate of its
driver, which the restore bench must take into account.

6  Verification
===============

``make test`` runs the testbenches under Icarus Verilog 13
(``tests/test_control_rtl.py``) and the co-simulation and Python tests
(``tests/test_control_cosim.py``). Each testbench prints PASS and ends with
status 0 only when every check held, and pytest requires both. The
testbenches are listed in the table below.

=================  ===================================================================
Testbench          Checks
=================  ===================================================================
tb_registers       reset values of every register and output, during and after reset;
                   unused addresses; register widths; reset in the middle of a gate
tb_table           write and read-back of all 32 entries in four patterns that give
                   every pair of entries different codes in at least one; cap at every
                   gain code
tb_mode            MODE 1 selects CAP at every gain code and CAP value, MODE 0 the table
tb_sequencer       RESTORE cycle by cycle (2 low, 20 high, low after); GAIN writes held
                   in the blanking time and the gate, landing on edge 22; edges ignored
                   during the sequence and on edge 22, taken on edge 23
tb_load            a table file through the register port against ``$readmemh``, and
                   refusal of every bad file in ``tests/cases``
=================  ===================================================================

Three bits allow eight codes only, so no table holds 32 different entries,
and tb_table writes four patterns in turn instead. Ten altered copies of the
RTL, each breaking one rule, are run against the testbench that covers the
rule, and each of them must fail. The RTL is also linted by Verilator with
``-Wall``.

The co-simulation test builds the model with ``make cosim`` when it is out of
date, and runs one ngspice transient of 11 us (110 cycles) with 100 kohm loads and no kit
models. The run loads a table, writes every gain code in MODE 0, switches to
MODE 1 and back, and holds two GAIN writes in a restore gate. Every pin is read
10 ns after each change and 10 ns before the next, and must lie within 1 mV of
its rail. The gate must rise 1.0 ns after the clock edge two cycles after the
request, fall 1.0 ns after the edge 22 cycles after it (each within 0.05 ns),
and switch once each way. The held write must land with the release. A second
transient in the same ngspice session repeats the checks, because the benches
run several transients in one session.

The runs made on this machine for this section gave the results below.

=========================================  =====================================
Run                                        Result
=========================================  =====================================
``make cosim`` from a clean folder         5.1 s wall, 8.6 s user
``make test``                              637 passed in 26.6 s
the two control test files, model built    82 passed in 1.6 s
the two control test files, no model       82 passed in 6.9 s, the build included
=========================================  =====================================
