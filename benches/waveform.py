# ngspice wrdata reader

import argparse
import math
import os
import re

import numpy as np


class WaveformError(Exception):
    pass


def figure_name(node):
    match = re.fullmatch(r"v\((.*)\)", node.strip(), re.IGNORECASE)
    if match:
        node = match.group(1)
    return re.sub(r"\W", "_", node)


def parse_pairs(text):
    """Gate and bias node pairs from gate:bias,gate:bias,..."""
    pairs = [item.split(":") for item in text.split(",")]
    if not all(len(pair) == 2 and all(pair) for pair in pairs):
        raise argparse.ArgumentTypeError(f"expected gate:bias,gate:bias,... but got {text!r}")
    return pairs


def input_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, names=None):
    """Return the time column and a dict of signals keyed by figure name.

    Both wrdata layouts are accepted: a time column before every vector
    (the default) and a single time column (set wr_singlescale). Names come
    from a header line (set wr_vecnames) when there is one, else from names,
    else v1, v2 and so on.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")

    # Read header and rows
    header = None
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if not rows and header is None and not any(is_number(field) for field in fields):
                header = fields
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: cannot parse line: {line.strip()[:80]}")
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path}:{number}: nan or inf in data")
            if rows and len(values) != len(rows[0]):
                raise WaveformError(
                    f"{path}:{number}: {len(values)} columns where line one of the data has {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    count = data.shape[1]
    if count < 2:
        raise WaveformError(f"{path}: one column only, time and a signal are needed")

    # Detect the column layout
    time = data[:, 0]
    paired = count % 2 == 0 and all(np.array_equal(data[:, column], time) for column in range(0, count, 2))
    signals = data[:, 1::2] if paired else data[:, 1:]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards (more than one run in the file?)")

    # Name the signals
    if header is not None:
        if len(header) != count:
            raise WaveformError(f"{path}: header has {len(header)} names for {count} columns")
        names = header[1::2] if paired else header[1:]
    elif names is None:
        names = [f"v{index + 1}" for index in range(signals.shape[1])]
    elif len(names) != signals.shape[1]:
        raise WaveformError(f"{path}: {signals.shape[1]} signals in the file but {len(names)} names given")
    return time, {figure_name(name): signals[:, index] for index, name in enumerate(names)}
