import numpy as np

FREQUENCY = 2.45e9


def write(path, time, columns):
    """An ngspice wrdata file: one (time, value) pair of columns per vector."""
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def stepped_time(levels, dwell, step=2e-12, edge=0.5e-9):
    """Sample times and the held envelope of a stepped source."""
    time = np.arange(0, len(levels) * dwell, step)
    index = np.minimum((time // dwell).astype(int), len(levels) - 1)
    start = index * dwell
    previous = np.concatenate([[0.0], levels])[index]
    share = np.clip((time - start) / edge, 0, 1)
    return time, previous + share * (np.asarray(levels)[index] - previous)


def printed(capsys, main, folder):
    """The figures that a measurement prints, as {name: value}."""
    main(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}
