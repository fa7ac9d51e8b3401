import math

from .records import MeasureError, parse_number, read_lines, resolve


def read_margins(path, min_current=0.0):
    where = resolve(path)
    margins = {}
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        if len(fields) not in (4, 5):
            raise MeasureError(f"{where}: line {number} has {len(fields)} fields, expected code, device, vds, vdsat and ids")
        code, device = fields[0], fields[1]
        vds = parse_number(fields[2], f"{where}: line {number}")
        vdsat = parse_number(fields[3], f"{where}: line {number}")
        # a device that carries no current (a dummy, a switched-off bit) has nothing to saturate
        if len(fields) == 5 and abs(parse_number(fields[4], f"{where}: line {number}")) < min_current:
            continue
        if vdsat <= 0.0:
            raise MeasureError(f"{where}: line {number}: vdsat of {device} is {vdsat:g}, not a saturation voltage")
        key = (code, device)
        if key in margins:
            raise MeasureError(f"{where}: {device} at code {code} is given twice")
        margins[key] = vds - vdsat
    return margins


def worst_margins(margins, codes):
    if not margins:
        raise MeasureError("no device margins in the record")
    result = {}
    for code in codes:
        rows = [(margin, device) for (row_code, device), margin in margins.items() if row_code == code]
        if not rows:
            raise MeasureError(f"no device at code {code}")
        # sorted by name first, so a tie goes to the same device whatever the order of the record
        result[code] = min(sorted(rows, key=lambda row: row[1]), key=lambda row: row[0])
    extra = {code for code, _ in margins} - set(codes)
    if extra:
        raise MeasureError(f"codes {', '.join(sorted(extra))} are not among the expected ones")
    return result


def figures(path, codes, min_current=0.0):
    worst = worst_margins(read_margins(path, min_current), codes)
    lines, devices = [], []
    for code in codes:
        margin, device = worst[code]
        lines.append((f"margin_code{code}_mv", margin * 1e3))
        devices.append(f"code {code}: {device} at {margin * 1e3:.1f} mV")
    overall = min(margin for margin, _ in worst.values())
    if not math.isfinite(overall):
        raise MeasureError("margin is not finite")
    return lines + [("margin_min_mv", overall * 1e3)], devices
