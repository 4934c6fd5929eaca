#!/usr/bin/env python3
"""Add the kit's EXTBlock (GDS 111/0) over each rppd resistor of a cell that Magic wrote.

    add_extblock.py GDS [COUNT]

Magic (8.3, the kit's rc file) writes an rppd's PolyRes, SalBlock and pSD but no EXTBlock; the
kit's DRC deck (Rppd.d: EXTBlock must enclose the resistor's GatPoly by 0.18 um) and Magic's own
reading of a GDS (an rppd is PolyRes and EXTBlock and SalBlock and pSD) both need it. The
resistor's pSD is exactly that enclosure (the generator draws it 0.18 um round the GatPoly), so
each structure whose name starts with "rppd" gets a copy of each of its pSD (14/0) boundaries on
EXTBlock, inserted before the structure's end; any EXTBlock it held is dropped first, so a second
run changes nothing. Every other record is copied byte for byte: a rewrite through a layout
library reorders the label records, and Magic then reads every label back as a port.

The file is rewritten in place. COUNT, when given, is the number of rppd structures the GDS must
hold (phasegen: 1). A file that is not a whole GDS stream, a GDS with no rppd, or an rppd with no
pSD is an error, and the file is left as it was.
"""
import struct
import sys

HEADER, BGNSTR, STRNAME, ENDSTR = 0x00, 0x05, 0x06, 0x07
BOUNDARY, LAYER, DATATYPE, ENDEL, ENDLIB = 0x08, 0x0D, 0x0E, 0x11, 0x04
ELEMENT_START = (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x15, 0x2D)  # BOUNDARY PATH SREF AREF TEXT NODE BOX
PSD = (14, 0)
EXTBLOCK = (111, 0)


def records(data):
    """The GDS stream as a list of (record type, whole record bytes)."""
    out = []
    i = 0
    while i < len(data):
        if i + 4 > len(data):
            raise ValueError("truncated record header")
        (n,) = struct.unpack(">H", data[i:i + 2])
        if n < 4 or i + n > len(data):
            raise ValueError(f"bad record length {n} at byte {i}")
        out.append((data[i + 2], data[i:i + n]))
        i += n
        if out[-1][0] == ENDLIB:
            break
    if not out or out[0][0] != HEADER:
        raise ValueError("not a GDS stream (no HEADER record)")
    if out[-1][0] != ENDLIB:
        raise ValueError("no ENDLIB record: the stream is cut short")
    return out


def short(rec):
    """The 2-byte integer of a LAYER or DATATYPE record."""
    return struct.unpack(">h", rec[4:6])[0]


def with_short(rec, value):
    return rec[:4] + struct.pack(">h", value)


def elements(recs, start, end):
    """Split recs[start:end] into elements (lists of records, ENDEL included); a record that
    starts no element (a structure property) stands alone."""
    out = []
    cur = None
    for rtype, rec in recs[start:end]:
        if cur is None and rtype not in ELEMENT_START:
            out.append([(rtype, rec)])
            continue
        if cur is None:
            cur = []
        cur.append((rtype, rec))
        if rtype == ENDEL:
            out.append(cur)
            cur = None
    if cur is not None:
        raise ValueError("an element is not closed by ENDEL")
    return out


def on_layer(element, layer):
    """True if element is a BOUNDARY on (layer, datatype)."""
    if element[0][0] != BOUNDARY:
        return False
    lay = [short(r) for t, r in element if t == LAYER]
    dt = [short(r) for t, r in element if t == DATATYPE]
    return bool(lay and dt) and (lay[0], dt[0]) == layer


def add_extblock_bytes(data, expect=None):
    """(new stream, number of rppd structures done) for a GDS stream."""
    recs = records(data)
    out = []
    done = 0
    i = 0
    while i < len(recs):
        rtype, rec = recs[i]
        if rtype != BGNSTR:
            out.append(rec)
            i += 1
            continue
        j = i
        while j < len(recs) and recs[j][0] != ENDSTR:
            j += 1
        if j == len(recs):
            raise ValueError("a structure has no ENDSTR")
        name = b"".join(r[4:] for t, r in recs[i:j] if t == STRNAME).rstrip(b"\0").decode("ascii", "replace")
        if not name.lower().startswith("rppd"):
            out.extend(r for t, r in recs[i:j + 1])
            i = j + 1
            continue
        # the structure's head (BGNSTR, STRNAME), its elements less any EXTBlock, then one copy of
        # each pSD boundary on EXTBlock, then ENDSTR
        k = i
        while recs[k][0] in (BGNSTR, STRNAME):
            out.append(recs[k][1])
            k += 1
        els = elements(recs, k, j)
        psd = [e for e in els if on_layer(e, PSD)]
        if not psd:
            raise ValueError(f"resistor structure {name} has no pSD boundary")
        for e in els:
            if not on_layer(e, EXTBLOCK):
                out.extend(r for t, r in e)
        for e in psd:
            for t, r in e:
                if t == LAYER:
                    r = with_short(r, EXTBLOCK[0])
                elif t == DATATYPE:
                    r = with_short(r, EXTBLOCK[1])
                out.append(r)
        out.append(recs[j][1])
        done += 1
        i = j + 1
    if done == 0:
        raise ValueError("no rppd structure")
    if expect is not None and done != expect:
        raise ValueError(f"{done} rppd structures, {expect} expected")
    return b"".join(out), done


def add_extblock(path, expect=None):
    """Add EXTBlock to every rppd structure of the GDS at path; return how many were done."""
    with open(path, "rb") as f:
        data = f.read()
    try:
        new, done = add_extblock_bytes(data, expect)
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None
    with open(path, "wb") as f:
        f.write(new)
    return done


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: add_extblock.py GDS [COUNT]", file=sys.stderr)
        return 2
    expect = int(argv[2]) if len(argv) == 3 else None
    try:
        n = add_extblock(argv[1], expect)
    except (OSError, ValueError) as e:
        print(f"add_extblock.py: {e}", file=sys.stderr)
        return 1
    print(f"add_extblock.py: EXTBlock over the pSD of {n} rppd structure(s) of {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
