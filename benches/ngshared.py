import ctypes
import ctypes.util
import json
import os
import re
import sys
import traceback

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design"))
import kit  # noqa: E402
from ngpipe import FAILURES, STEPPING, SimulationError, printed_values  # noqa: E402

LIBRARY = "libngspice.so"
MODE_NOTE = re.compile(r"Note: (Compatibility modes selected: .*|No compatibility mode selected!)")
# the library cuts longer command lines without a word
LINE_LIMIT = 1000
# printed times carry 12 digits, so a point within this of a time is that time
TIME_RESOLUTION = 1e-15

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice as a library in this process, so a paused transient can be forked into branches.

    Each branch is a child process that inherits the paused circuit, runs on alone and returns its
    figures through a pipe. Branches run one after the other, so only one simulation runs at a time.
    """

    def __init__(self, deck, folder, log_name="ngspice.log"):
        if not os.path.exists(deck):
            raise FileNotFoundError(deck)
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"{LIBRARY} can't be loaded: {error}") from None
        self.log = open(os.path.join(folder, log_name), "w")
        self.lines = []
        self.exited = None
        # the callbacks must outlive the library's use of them
        self.callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)
        for line in kit.SPICE_INIT:
            self.command(line)
        self.mode = self._mode(self.command(f"source {deck}"))

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    @staticmethod
    def _mode(printed):
        """The compatibility note that ngspice printed while parsing; the library's default mode fails."""
        notes = MODE_NOTE.findall(printed)
        if not notes or not notes[-1].startswith("Compatibility modes selected: hs a"):
            raise SimulationError(f"ngspice did not parse in mode {kit.COMPATIBILITY}: {notes or 'no note'}")
        return notes[-1]

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run control lines one by one and return what ngspice printed; any failure raises."""
        start = len(self.lines)
        for line in text.splitlines():
            if len(line) > LINE_LIMIT:
                raise SimulationError(f"a command line of {len(line)} characters is longer than {LINE_LIMIT}")
            if line.strip():
                self.library.ngSpice_Command(line.encode())
            if self.exited is not None:
                raise SimulationError(f"ngspice exited with {self.exited} during: {line}")
        printed = self.lines[start:]
        for line in printed:
            body = line.split(" ", 1)[-1] if line.startswith(("stdout", "stderr")) else line
            if STEPPING.search(body):
                continue
            lowered = body.lower()
            # a paused run says that it was interrupted, which is the pause itself
            if "interrupted" in lowered or "pause requested" in lowered:
                continue
            if any(word in lowered for word in FAILURES):
                raise SimulationError(f"ngspice reported a failure during: {text}\n{line.strip()}")
        self.log.flush()
        return "\n".join(printed)

    def values(self, text, names):
        """Run control lines and read each NAME printed as 'NAME = number'."""
        return printed_values(self.command(text), names, text)

    def run_to(self, time, analysis=None):
        """Start ANALYSIS, or resume the paused one, and pause at the first step past TIME."""
        self.command(f"stop when time > {time:.12g}")
        self.command(analysis if analysis else "resume")
        self.command("delete all")
        reached = self.values("print time[length(time)-1]", ["time[length(time)-1]"])["time[length(time)-1]"]
        if reached < time:
            raise SimulationError(f"the transient ended at {reached:.6g} s, before the pause at {time:.6g} s")
        return reached

    def values_at(self, time, expressions):
        """EXPRESSIONS at TIME, interpolated between the two time points around it.

        The run pauses on the first point past TIME, which is read with the point before it. ngspice's
        'meas find at' had picked a point one step early where steps were long.
        """
        self.run_to(time)
        names = list(expressions)
        lines = ["let last = length(time) - 1", "let t_after = time[last]", "let t_before = time[last - 1]",
                 "print t_after t_before"]
        for name, expression in expressions.items():
            lines += [f"let {name}_wave = {expression}", f"let {name}_after = {name}_wave[last]",
                      f"let {name}_before = {name}_wave[last - 1]", f"print {name}_after {name}_before"]
        found = self.values("\n".join(lines), ["t_after", "t_before"] + [f"{n}_{side}" for n in names
                                                                          for side in ("after", "before")])
        t_after, t_before = found["t_after"], found["t_before"]
        # a point on TIME itself, within the printed digits, is taken as it is
        for side, point in (("after", t_after), ("before", t_before)):
            if abs(point - time) <= TIME_RESOLUTION:
                return {name: found[f"{name}_{side}"] for name in names}
        if not t_before <= time <= t_after or t_after == t_before:
            raise SimulationError(f"time points {t_before:.9g} and {t_after:.9g} s do not bracket {time:.9g} s")
        share = (time - t_before) / (t_after - t_before)
        return {name: found[f"{name}_before"] + share * (found[f"{name}_after"] - found[f"{name}_before"])
                for name in names}

    def branch(self, function):
        """FUNCTION(self) in a child that inherits the paused circuit; its JSON result comes back."""
        self.log.flush()
        read_end, write_end = os.pipe()
        pid = os.fork()
        if pid == 0:
            os.close(read_end)
            try:
                reply = {"result": function(self)}
            except Exception:  # the parent raises it again
                reply = {"error": traceback.format_exc()}
            with os.fdopen(write_end, "w") as pipe:
                json.dump(reply, pipe)
            self.log.flush()
            os._exit(0)
        os.close(write_end)
        with os.fdopen(read_end) as pipe:
            text = pipe.read()
        _, status = os.waitpid(pid, 0)
        if status != 0 or not text:
            raise SimulationError(f"a branch ended with status {status} and no result")
        reply = json.loads(text)
        if "error" in reply:
            raise SimulationError(f"a branch failed:\n{reply['error']}")
        return reply["result"]

    def close(self):
        # the library keeps every circuit it loaded, so a process that runs decks in turn must free them
        for line in ("destroy all", "remcirc"):
            self.library.ngSpice_Command(line.encode())
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
