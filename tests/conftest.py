import io

import numpy as np
import pytest


def wrdata_text(columns):
    """Text as ngspice 45 writes it: the scale first, a complex vector's name over both of its columns."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    text = io.StringIO()
    np.savetxt(text, np.column_stack(values), fmt="% .8e", header=" ".join(f"{name:<15}" for name in names),
               comments=" ")
    return text.getvalue()


@pytest.fixture
def write_wrdata(tmp_path):
    """Writes columns {name: array} to a file in tmp_path and returns its path."""
    def write(columns, name="data.txt"):
        path = tmp_path / name
        path.write_text(wrdata_text(columns))
        return path
    return write
