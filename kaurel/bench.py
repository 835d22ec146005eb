"""What every bench run by signoff shares: its corner, its error and the kit's cells."""

from pathlib import Path

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self, environ):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(k)]
        if missing:
            raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError("missing %s" % path)
