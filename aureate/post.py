"""Print the figures of one filter bench from the files that its deck wrote.

Run from the project root as ``python3 -m aureate.post BENCH``, with SIGNOFF_DIR
naming the run folder. Each figure is printed as ``name = number``. Any fault in
the data ends the run with a one-line message on standard error, a non-zero exit
and no figure at all.

The decks write, with wr_singlescale and wr_vecnames set:

    irr, f0, ripple   ac_code<N>.txt per trim code tried (N = 0 to 15), vectors
                      yi_pos yq_pos yi_neg yq_neg against frequency
    im3               im3.txt, vectors yi yq against time, holding exactly the
                      1 us analysis window
    func              func.txt, vectors yi yq vreg against time from t = 0, and
                      func_windows.txt, one line "pos_start pos_stop neg_start
                      neg_stop" in seconds, for the +20 MHz and -20 MHz windows
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, wrdata
from .measure import MeasureError

UNTRIMMED_CODE = 8
CODE_FILE = re.compile(r"ac_code(0|[1-9][0-9]*)\.txt")


def ac_responses(folder):
    """Positive and negative output power of every trim code, keyed by code."""
    responses = {}
    for path in sorted(Path(folder).glob("ac_code*.txt")):
        match = CODE_FILE.fullmatch(path.name)
        if not match or int(match.group(1)) > 15:
            raise MeasureError(f"{path.name} is not ac_code<N>.txt with N from 0 to 15")
        record = wrdata.read(path, "frequency")
        positive = measure.output_power(record.complex("yi_pos"), record.complex("yq_pos"))
        negative = measure.output_power(record.complex("yi_neg"), record.complex("yq_neg"))
        responses[int(match.group(1))] = (record.scale, positive, negative)
    if not responses:
        raise MeasureError(f"no ac_code<N>.txt in {folder}")
    return responses


def trimmed(folder):
    """The nearest code, every code's centre frequency, and all responses.

    The centre is taken over negative and positive frequency together, so that
    a filter shifted the wrong way reads as a centre near -20 MHz.
    """
    responses = ac_responses(folder)
    centres = {}
    for code, (frequency, positive, negative) in responses.items():
        try:
            centres[code] = measure.centre_frequency(*measure.complex_axis(frequency, positive, negative))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return measure.nearest_code(centres), centres, responses


def bench_irr(folder):
    code, _, responses = trimmed(folder)
    frequency, positive, negative = responses[code]
    irr = measure.image_rejection_db(frequency, positive, negative, measure.TARGET_CENTRE)
    edge, _ = measure.worst_image_rejection_db(frequency, positive, negative, *measure.IMAGE_BAND)
    return [("irr_db", irr), ("irr_edge_db", edge), ("code", code)]


def bench_f0(folder):
    code, centres, _ = trimmed(folder)
    if UNTRIMMED_CODE not in centres:
        raise MeasureError(f"no response for the untrimmed code {UNTRIMMED_CODE}")
    return [
        ("f0_mhz", centres[code] / 1e6),
        ("f0_untrimmed_mhz", centres[UNTRIMMED_CODE] / 1e6),
        ("code", code),
    ]


def bench_ripple(folder):
    code, _, responses = trimmed(folder)
    frequency, positive, _ = responses[code]
    return [("ripple_db", measure.ripple_db(frequency, positive)), ("code", code)]


def bench_im3(folder):
    record = wrdata.read(Path(folder) / "im3.txt", "time")
    y = record.real("yi") + 1j * record.real("yq")
    return [("im3_dbc", measure.im3_dbc(record.scale, y))]


def read_windows(path):
    """The positive and negative windows, as (start, stop) pairs in seconds."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"missing file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if len(lines) != 1 or len(lines[0]) != 4:
        raise MeasureError(f"{path.name}: expected one line of four times")
    try:
        times = [float(token) for token in lines[0]]
    except ValueError:
        raise MeasureError(f"{path.name}: unparsable line") from None
    if not all(np.isfinite(times)):
        raise MeasureError(f"{path.name}: time is not finite")
    return (times[0], times[1]), (times[2], times[3])


def bench_func(folder):
    folder = Path(folder)
    positive, negative = read_windows(folder / "func_windows.txt")
    record = wrdata.read(folder / "func.txt", "time")
    y = record.real("yi") + 1j * record.real("yq")
    vreg = record.real("vreg")
    irr = measure.transient_image_rejection_db(record.scale, y, positive, negative)
    settle = measure.settling_time(record.scale, vreg)
    return [("irr_tran_db", irr), ("t_settle_us", settle * 1e6)]


BENCHES = {
    "irr": bench_irr,
    "f0": bench_f0,
    "ripple": bench_ripple,
    "im3": bench_im3,
    "func": bench_func,
}


def _format(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m aureate.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](folder)
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"post {bench}: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
