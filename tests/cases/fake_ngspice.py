# Stand-in ngspice for the trim procedure tests

import math
import os
import re
import sys

# f0 at code 0 for each transistor corner of the deck, and an ideal band-pass around it
F0_CODE0 = {"tt": 5400.0, "ss": 4100.0, "ff": 6700.0, "sf": 5300.0, "fs": 5500.0}
Q = 2.0
SUFFIX = {"k": 1e3, "meg": 1e6}


def value(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.e]+)(k|meg)?", text.lower())
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# Add 1/16 of the base capacitance for every code step, and halve f0 on OUT2
def f0(process: str, code: int, output: str = "out") -> float:
    return F0_CODE0[process] / (1 + code / 16) / (2 if output == "out2" else 1)


def sweep(words: list[str]) -> list[float]:
    points, start, stop = int(words[2]), value(words[3]), value(words[4])
    count = int(round(math.log10(stop / start) * points))
    return [start * 10 ** (index / points) for index in range(count + 1)]


def main() -> int:
    deck = open(sys.argv[-1]).read()
    process = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", deck).group(1)

    # Fail at the corner that the test names
    crash = os.environ.get("FAKE_NGSPICE_CRASH") == process
    garble = os.environ.get("FAKE_NGSPICE_GARBLE") == process

    print("Circuit: * stand-in", flush=True)
    temp = 27.0
    bits = [0] * 8
    output = "out"
    frequencies: list[float] = []
    for line in sys.stdin:
        words = line.split()
        if not words:
            continue
        command = words[0]
        if command == "quit":
            break
        if command == "echo":
            print(" ".join(words[1:]), flush=True)
        elif command == "option" and words[1].startswith("temp="):
            temp = float(words[1][5:])
        elif command == "alter" and re.fullmatch(r"vt\d", words[1]):
            bits[int(words[1][2])] = 1 if float(words[-1]) > 0 else 0
        elif command == "let" and words[1] == "hre":
            output = re.search(r"v\((\w+)\)/v\(in\)", line).group(1)
        elif command in ("op", "ac"):
            if crash and command == "ac":
                print("fake: stopping", flush=True)
                return 1
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000", flush=True)
            if command == "ac":
                frequencies = sweep(words)
        elif command == "wrdata":
            name, vectors = words[1], words[2:]
            if vectors == ["hre", "him"]:
                first = 4 if output == "out2" else 0
                code = sum(bit << index for index, bit in enumerate(bits[first:first + 4]))
                center = f0(process, code, output)
                rows = []
                for frequency in frequencies:
                    s = 1j * frequency / center
                    response = -(s / Q) / (s * s + s / Q + 1)
                    rows.append(f"{frequency:.10e} {response.real:.10e} {response.imag:.10e}")
                if garble:
                    rows[len(rows) // 2] = "1.0e+03 nan 0.0"
                text = "frequency hre him\n" + "\n".join(rows)
            else:
                text = "scale check_in check_vcm\n0 0.25 0.25"
            with open(name, "w") as handle:
                handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
