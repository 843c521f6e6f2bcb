"""Read an ngspice raw file (binary or ascii, real data) into a dict of numpy arrays.

Part of the project's own measurements (tests in tests/test_measure.py). A file that is missing,
cut short or not a real-valued raw file raises RawError: it is never read as zeros.
"""
import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    try:
        blob = open(path, 'rb').read()
    except OSError as e:
        raise RawError(f'cannot read {path}: {e}')
    head = {}
    names = []
    pos = 0
    mode = None
    while True:
        end = blob.find(b'\n', pos)
        if end < 0:
            raise RawError(f'{path}: header cut short')
        line = blob[pos:end].decode('latin-1').rstrip('\r')
        pos = end + 1
        if line.startswith('Binary:'):
            mode = 'binary'
            break
        if line.startswith('Values:'):
            mode = 'ascii'
            break
        if line.startswith('Variables:'):
            nvar = int(head.get('No. Variables', '0'))
            for _ in range(nvar):
                end = blob.find(b'\n', pos)
                if end < 0:
                    raise RawError(f'{path}: variable list cut short')
                fields = blob[pos:end].decode('latin-1').split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError(f'{path}: garbled variable line {fields}')
                names.append(fields[1].lower())
            continue
        if ':' in line:
            key, val = line.split(':', 1)
            head[key.strip()] = val.strip()
    if 'complex' in head.get('Flags', ''):
        raise RawError(f'{path}: complex data, a transient was expected')
    try:
        nvar = int(head['No. Variables'])
        npts = int(head['No. Points'])
    except (KeyError, ValueError):
        raise RawError(f'{path}: no variable or point count in the header')
    if nvar != len(names) or nvar < 2 or npts < 2:
        raise RawError(f'{path}: {nvar} variables, {len(names)} named, {npts} points')
    if mode == 'binary':
        data = np.frombuffer(blob, dtype='<f8', offset=pos)
        if data.size < nvar * npts:
            raise RawError(f'{path}: {data.size} values, {nvar * npts} expected')
        data = data[:nvar * npts].reshape(npts, nvar)
    else:
        toks = blob[pos:].decode('latin-1').split()
        vals = []
        i = 0
        try:
            for _ in range(npts):
                i += 1                        # point index
                for _ in range(nvar):
                    vals.append(float(toks[i]))
                    i += 1
        except (IndexError, ValueError):
            raise RawError(f'{path}: ascii values cut short or garbled')
        data = np.array(vals).reshape(npts, nvar)
    if not np.all(np.isfinite(data)):
        raise RawError(f'{path}: values that are not finite')
    return {n: data[:, k] for k, n in enumerate(names)}
