import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design"))
import kit  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURES = ("error", "timestep too small", "singular matrix", "failed", "aborted")
MARK = "@@ngpipe-done"
STEPPING = re.compile(r"^\s*warning: .*stepping failed\s*$", re.I)


class SimulationError(RuntimeError):
    pass


def printed_values(output, names, text):
    """Each NAME printed as 'NAME = number' in OUTPUT, the last where printed twice."""
    found = {}
    for name in names:
        # the library prefixes its lines with stdout
        matches = re.findall(rf"^(?:stdout )?\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.M | re.I)
        if not matches:
            raise SimulationError(f"{name} was not printed by: {text}\n{output[-1500:]}")
        found[name] = float(matches[-1])
    return found


class Session:
    def __init__(self, deck, folder, log_name="ngspice.log"):
        if not os.path.exists(deck):
            raise FileNotFoundError(deck)
        self.log = open(os.path.join(folder, log_name), "w")
        kit.write_spice_init(folder)
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, text):
        """Run control lines and return what ngspice printed; any error line raises."""
        self.process.stdin.write(text + f"\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice stopped during: {text}\n{''.join(lines[-20:])}")
        output = "".join(lines)
        for line in lines:
            body = line.split("->", 1)[-1] if line.lstrip().startswith("ngspice") else line
            # a failed stepping method is a warning while ngspice goes on to the next one
            if STEPPING.search(body):
                continue
            if any(word in body.lower() for word in FAILURES) and not body.lstrip().startswith("echo"):
                raise SimulationError(f"ngspice reported a failure during: {text}\n{line.strip()}")
        return output

    def values(self, text, names):
        """Run control lines and read each NAME printed as 'NAME = number'."""
        return printed_values(self.command(text), names, text)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
