# ------------------------------------------------------------------------------
# control.py     compensation tables and co-simulation of the control logic
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

MODULE          = "vga_control"

ADDRESS_GAIN    = 0
ADDRESS_MODE    = 1
ADDRESS_CAP     = 2
ADDRESS_TABLE   = 32

GAIN_CODES      = 32
CAP_CODES       = 8
BLANK_CYCLES    = 2
GATE_CYCLES     = 20
SEQUENCE_CYCLES = BLANK_CYCLES + GATE_CYCLES

PERIOD          = 100e-9

# Port bits in the order in which d_cosim numbers its instance nodes. The
# model that vlnggen builds takes the Verilog ports in their declared order,
# inputs and outputs apart, and each bus from its MSB down.
INPUT_BITS  = (["clk", "rst_n", "write"]
               + [f"addr{bit}" for bit in range(5, -1, -1)]
               + [f"wdata{bit}" for bit in range(4, -1, -1)]
               + ["restore_req"])
OUTPUT_BITS = ([f"rdata{bit}" for bit in range(4, -1, -1)]
               + [f"gain{bit}" for bit in range(4, -1, -1)]
               + [f"cap{bit}" for bit in range(2, -1, -1)]
               + ["restore"])

# vga pins and the output bits that drive them
PINS = {
    "G0": "gain0", "G1": "gain1", "G2": "gain2", "G3": "gain3", "G4": "gain4",
    "C0": "cap0", "C1": "cap1", "C2": "cap2",
    "RESTORE": "restore",
}

NET_PREFIX = "ctl_"
EDGE       = 1e-9
DELAY      = 1e-9


class TableError(ValueError):
    pass


class StimulusError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

DATA_LINE = re.compile(r"([0-7])(?:[ \t]+//.*)?")


def read_table(path):
    """The 32 compensation codes of a table file, indexed by gain code."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None

    lines = raw.split(b"\n")
    if lines[-1] == b"":
        lines.pop()

    codes = []
    for number, data in enumerate(lines, start=1):
        if data.endswith(b"\r"):
            data = data[:-1]
        try:
            line = data.decode("ascii")
        except UnicodeDecodeError:
            raise TableError(f"{path}:{number}: not ASCII text") from None

        if line == "":
            raise TableError(f"{path}:{number}: blank line")
        if line.startswith("//"):
            continue
        match = DATA_LINE.fullmatch(line)
        if not match:
            raise TableError(f"{path}:{number}: {line!r} is not one octal digit 0 to 7, "
                             f"optionally followed by spaces and a // comment")
        if len(codes) == GAIN_CODES:
            raise TableError(f"{path}:{number}: data line {GAIN_CODES + 1}, "
                             f"a table has {GAIN_CODES}")
        codes.append(int(match.group(1)))

    if len(codes) < GAIN_CODES:
        raise TableError(f"{path}:{len(lines) + 1}: the file ends after {len(codes)} "
                         f"data lines, a table has {GAIN_CODES}")
    return tuple(codes)


def format_table(codes, header_lines):
    """Text of a table file: header comments, then one line per gain code."""
    codes = list(codes)
    if len(codes) != GAIN_CODES:
        raise TableError(f"{len(codes)} codes given, a table has {GAIN_CODES}")
    for gain, code in enumerate(codes):
        if type(code) is not int or not 0 <= code < CAP_CODES:
            raise TableError(f"gain code {gain}: {code!r} is not a compensation code 0 to 7")

    if isinstance(header_lines, str):
        header_lines = [header_lines]
    lines = []
    for header in header_lines:
        if "\n" in header or "\r" in header:
            raise TableError(f"header line {header!r} holds a line break")
        lines.append(f"// {header}".rstrip())

    width = len(str(GAIN_CODES - 1))
    for gain, code in enumerate(codes):
        lines.append(f"{code}  // gain {gain:>{width}}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    """Clock edges at which RESTORE is asserted and released."""
    rise: float
    fall: float


@dataclass(frozen=True)
class _Cycle:
    reset: bool = False
    write: bool = False
    address: int = 0
    data: int = 0
    request: bool = False


class Stimulus:
    """Register-port program for the co-simulated control logic.

    Each cycle begins with its input changes and has its rising clock edge
    half a period later, so every input change lies half a period away from
    the edges. Times are in seconds from the start of the run.
    """

    def __init__(self, period=PERIOD):
        if not period > 0:
            raise StimulusError(f"clock period {period!r} is not positive")
        self.period = period
        self._cycles = []
        self._request_last = True
        self._sequence_end = None

    # --------------------------------------------------------------------------
    # Program steps
    # --------------------------------------------------------------------------

    def reset(self, cycles=2):
        """rst_n low for the given number of cycles."""
        self._check_count(cycles, "reset")
        self._cycles.extend(_Cycle(reset=True) for _ in range(cycles))
        self._request_last = True
        self._sequence_end = None

    def write(self, address, data):
        """One register write; returns the time at which the register takes it."""
        self._check_started()
        if type(address) is not int or not 0 <= address < 64:
            raise StimulusError(f"address {address!r} is not 0 to 63")
        if type(data) is not int or not 0 <= data < 32:
            raise StimulusError(f"write data {data!r} is not 0 to 31")
        cycle = self._add(_Cycle(write=True, address=address, data=data))
        if address == ADDRESS_GAIN and self._sequence_end is not None \
                and self._sequence_end - SEQUENCE_CYCLES < cycle <= self._sequence_end:
            cycle = self._sequence_end
        return self._edge(cycle)

    def load_table(self, codes):
        """32 table writes; returns the edge of the last one."""
        codes = list(codes)
        if len(codes) != GAIN_CODES:
            raise StimulusError(f"{len(codes)} codes given, a table has {GAIN_CODES}")
        for gain, code in enumerate(codes):
            if type(code) is not int or not 0 <= code < CAP_CODES:
                raise StimulusError(f"gain code {gain}: {code!r} is not a compensation "
                                    f"code 0 to 7")
        for gain, code in enumerate(codes):
            edge = self.write(ADDRESS_TABLE + gain, code)
        return edge

    def idle(self, cycles):
        """Cycles without a write or request."""
        self._check_started()
        self._check_count(cycles, "idle")
        for _ in range(cycles):
            self._add(_Cycle())

    def request_restore(self):
        """A one-cycle restore request; returns the edges of the gate."""
        self._check_started()
        cycle = len(self._cycles)
        if self._sequence_end is not None and cycle <= self._sequence_end:
            raise StimulusError(f"restore request at {self._edge(cycle):.4g} s falls in the "
                                f"sequence that ends at {self._edge(self._sequence_end):.4g} s "
                                f"and would be ignored")
        if self._request_last:
            raise StimulusError("a restore request needs one cycle with restore_req low "
                                "after reset")
        self._add(_Cycle(request=True))
        self._sequence_end = cycle + SEQUENCE_CYCLES
        return Gate(self._edge(cycle + BLANK_CYCLES), self._edge(self._sequence_end))

    # --------------------------------------------------------------------------
    # Timing
    # --------------------------------------------------------------------------

    @property
    def duration(self):
        """End of the last cycle of the program."""
        return len(self._cycles) * self.period

    @property
    def cycles(self):
        return len(self._cycles)

    def _edge(self, cycle):
        return (cycle + 0.5) * self.period

    def _add(self, cycle):
        self._cycles.append(cycle)
        self._request_last = cycle.request
        return len(self._cycles) - 1

    def _check_started(self):
        if not self._cycles:
            raise StimulusError("a program begins with reset")

    @staticmethod
    def _check_count(cycles, step):
        if type(cycles) is not int or cycles < 1:
            raise StimulusError(f"{step}: {cycles!r} is not a whole number of cycles")

    # --------------------------------------------------------------------------
    # d_source file
    # --------------------------------------------------------------------------

    def text(self):
        """The program as an ngspice d_source input file."""
        if not self._cycles or not self._cycles[0].reset:
            raise StimulusError("a program begins with reset")

        lines = [f"* {MODULE} stimulus, {len(self._cycles)} cycles of "
                 f"{self.period * 1e9:g} ns",
                 "* time " + " ".join(INPUT_BITS)]
        for number, cycle in enumerate(self._cycles):
            values = self._values(cycle)
            lines.append(self._line(number * self.period, 0, values))
            lines.append(self._line(self._edge(number), 1, values))
        return "\n".join(lines) + "\n"

    def save(self, path):
        """Writes the d_source file and returns its absolute path."""
        path = Path(path).resolve()
        path.write_text(self.text())
        return path

    @staticmethod
    def _values(cycle):
        bits = {"rst_n": 0 if cycle.reset else 1,
                "write": int(cycle.write),
                "restore_req": int(cycle.request)}
        bits.update({f"addr{bit}": (cycle.address >> bit) & 1 for bit in range(6)})
        bits.update({f"wdata{bit}": (cycle.data >> bit) & 1 for bit in range(5)})
        return bits

    @staticmethod
    def _line(time, clock, values):
        values = dict(values, clk=clock)
        states = " ".join(f"{values[name]}s" for name in INPUT_BITS)
        return f"{time:.9e} {states}"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _plain_path(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} does not exist")
    if re.search(r'[\s"]', str(path)):
        raise ValueError(f"{what} {path}: ngspice cannot take a path with spaces or quotes")
    return path


def cosim_netlist(library, stimulus, vdd="vdd"):
    """SPICE lines of the stimulus, the co-simulated logic and its bridges.

    The bridges drive G0 to G4, C0 to C2 and RESTORE between 0 and the
    parameter named by vdd.
    """
    library = _plain_path(library, "co-simulation model")
    stimulus = _plain_path(stimulus, "stimulus file")
    if not re.fullmatch(r"[A-Za-z_]\w*", vdd):
        raise ValueError(f"supply parameter {vdd!r} is not a parameter name")

    inputs = " ".join(NET_PREFIX + bit for bit in INPUT_BITS)
    outputs = " ".join(NET_PREFIX + bit for bit in OUTPUT_BITS)
    driven = " ".join(NET_PREFIX + bit for bit in PINS.values())
    pins = " ".join(PINS)
    return [
        f"* {MODULE}: register-port stimulus, Verilator model, bridges to the pins",
        f'.model {NET_PREFIX}stimulus d_source (input_file="{stimulus}")',
        f"a_{NET_PREFIX}stimulus [{inputs}] {NET_PREFIX}stimulus",
        f'.model {NET_PREFIX}logic d_cosim (simulation="{library}" delay={DELAY:g})',
        f"a_{NET_PREFIX}logic [{inputs}] [{outputs}] {NET_PREFIX}logic",
        f".model {NET_PREFIX}dac dac_bridge (out_low=0 out_high={{{vdd}}} "
        f"out_undef={{{vdd}/2}} t_rise={EDGE:g} t_fall={EDGE:g})",
        f"a_{NET_PREFIX}dac [{driven}] [{pins}] {NET_PREFIX}dac",
    ]
