import numpy as np

from lock_settle import phase_errors, rising_edges

FREF = 150e6
PERIOD = 1 / FREF
CYCLES = 3                      # reference cycles at each offset, the first one dropped
LEAD = 9                        # cycles in which the ref_buffer coupling capacitor settles
SPAN_S = 20e-12                 # half width of the slope fit about the static error
LEAST_SIDE = 2                  # levels the slope needs on either side of the static error
COLUMNS = 7                     # time, v(ref), v(fb), i(vvp), i(vvi), v(up), v(dn)


class TransferError(ValueError):
    pass


class NoBalance(TransferError):
    """cp_int nets charge of one sign at every level."""


# DIV SOURCES
def staircase(levels_ps, first_edge, cycles=CYCLES, ramp=100e-12):
    """PWL pairs (s, ps) that hold each level for cycles reference periods from first_edge,
    each change ramped while DIV is low, a quarter period before a REF edge."""
    points = [(0.0, levels_ps[0])]
    for index, level in enumerate(levels_ps[1:], 1):
        start = first_edge + index * cycles * PERIOD - PERIOD / 4
        points += [(start, points[-1][1]), (start + ramp, level)]
    return points


def div_edges(levels_s, first_edge, cycles=CYCLES, lead=LEAD):
    """Rising DIV edges: lead cycles at the first level, then cycles at each level, the
    first edge of the levels at first_edge plus that level."""
    edges = [first_edge + (index - lead) * PERIOD + levels_s[0] for index in range(lead)]
    for number, level in enumerate(levels_s):
        edges += [first_edge + (number * cycles + index) * PERIOD + level for index in range(cycles)]
    return np.array(edges)


def pulse_train(edges, edge_s, lag_s):
    """PWL points (s, 0 or 1) of a square wave whose rise and fall take edge_s and whose
    rising edges, once delayed by lag_s, cross half way at the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - lag_s - edge_s / 2
        fall = rise + PERIOD / 2
        if rise <= points[-1][0]:
            raise TransferError(f"DIV edge at {edge * 1e9:.3f} ns leaves no room for its rise")
        points += [(rise, 0.0), (rise + edge_s, 1.0), (fall, 1.0), (fall + edge_s, 0.0)]
    return points


# CHARGE PER CYCLE
def cycle_charges(time, ref, fb, charge_p, charge_i, vdd, start):
    """Phase error and net charge of each pump over every reference period from start,
    the period centred on its REF edge."""
    ref_edges = rising_edges(time, ref, vdd / 2)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges + PERIOD / 2 <= time[-1])]
    edge_times, errors = phase_errors(ref_edges, rising_edges(time, fb, vdd / 2), PERIOD)
    if len(errors) != len(ref_edges) or len(errors) == 0:
        raise TransferError("a REF edge of the transfer run has no DIV edge within half a period")
    rows = []
    for edge, error in zip(edge_times, errors):
        ends = (edge - PERIOD / 2, edge + PERIOD / 2)
        delivered = [np.diff(np.interp(ends, time, charge))[0] for charge in (charge_p, charge_i)]
        rows.append((error, *delivered))
    return np.array(rows)


def transfer_table(rows, cycles=CYCLES, spread_s=6e-12, settled_from=1):
    """Mean error and charges of every level over its periods from settled_from on; the
    periods before are its settling time. Periods of one level must agree in error."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < cycles or len(rows) % cycles:
        raise TransferError(f"transfer run: {len(rows)} periods is not a whole number of levels")
    table = []
    for level in rows.reshape(-1, cycles, 3):
        kept = level[settled_from:]
        if np.ptp(kept[:, 0]) > spread_s:
            raise TransferError(f"transfer run: the error moves by {np.ptp(kept[:, 0]) * 1e12:.1f} ps within a level")
        table.append(tuple(kept.mean(axis=0)))
    table.sort()
    if np.any(np.diff([row[0] for row in table]) <= 0):
        raise TransferError("transfer run: two levels give the same phase error")
    return table


def read_run(path, vdd, start, cycles=CYCLES):
    """Transfer table of one wrdata file; every period from start belongs to a level."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TransferError(f"{path}: {error}") from None
    if data.shape[1] != COLUMNS or len(data) < 100:
        raise TransferError(f"{path}: expected {COLUMNS} columns and at least 100 rows, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise TransferError(f"{path}: non-finite values or time not rising")
    time, ref, fb, current_p, current_i = data[:, :5].T
    steps = np.diff(time)
    charge_p = np.concatenate([[0.0], np.cumsum(steps * (current_p[1:] + current_p[:-1]) / 2)])
    charge_i = np.concatenate([[0.0], np.cumsum(steps * (current_i[1:] + current_i[:-1]) / 2)])
    return transfer_table(cycle_charges(time, ref, fb, charge_p, charge_i, vdd, start), cycles)


# STATIC ERROR AND SLOPES
def zero_crossing(table):
    """Phase error at which a pump's net charge changes sign, by linear interpolation."""
    errors, charges = np.array([(row[0], row[1]) for row in table]).T
    change = np.flatnonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))
    if len(change) == 0:
        raise NoBalance(f"the net charge keeps one sign from {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps")
    if len(change) != 1:
        raise TransferError(f"the net charge changes sign {len(change)} times over the transfer run")
    k = change[0]
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))


def charge_slope(errors, charges, centre, span=SPAN_S, least_side=LEAST_SIDE):
    """Least-squares charge per second of error over the levels within span of centre (A).
    Both sides of centre must hold least_side levels, so a kink there is averaged."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    near = np.abs(errors - centre) <= span * (1 + 1e-9)
    below, above = (near & (errors < centre)).sum(), (near & (errors >= centre)).sum()
    if below < least_side or above < least_side:
        raise TransferError(f"{below} levels below and {above} above the static error within "
                            f"{span * 1e12:.0f} ps; the slope needs {least_side} on each side")
    return float(np.polyfit(errors[near], charges[near], 1)[0])


def summary(table, span=SPAN_S):
    """Static error (where cp_int nets no charge), cp_prop's charge there, and both slopes."""
    errors, charge_p, charge_i = np.array(table).T
    static = zero_crossing(list(zip(errors, charge_i)))
    return dict(static_error_s=static, prop_charge_c=float(np.interp(static, errors, charge_p)),
                slope_p=charge_slope(errors, charge_p, static, span),
                slope_i=charge_slope(errors, charge_i, static, span))



# CHARGE THE MODEL MISSES
def nominal_charge(error, overlap, up, down):
    """Net charge of the model's PFD and pumps for one comparison: UP from REF, DN from
    DIV, both cleared overlap after the later edge."""
    return up * (max(error, 0.0) + overlap) - down * (max(-error, 0.0) + overlap)


def up_down_current(table, volts):
    v, up, down = np.array(table).T
    return float(np.interp(volts, v, up)), float(np.interp(volts, v, down))


def excess_charge(table, overlap, ip, ii, vp, vi):
    """Measured charge less the model's nominal charge, per pump, at the held outputs:
    the qp and qi tables of the parameter file."""
    up_p, down_p = up_down_current(ip, vp)
    up_i, down_i = up_down_current(ii, vi)
    qp = [(error, q - nominal_charge(error, overlap, up_p, down_p)) for error, q, _ in table]
    qi = [(error, q - nominal_charge(error, overlap, up_i, down_i)) for error, _, q in table]
    return qp, qi


def mean_table(tables):
    """Row by row mean of tables taken at the same levels, as (error, charge) pairs."""
    tables = [np.asarray(table, float) for table in tables]
    if not tables or any(table.ndim != 2 or table.shape != tables[0].shape for table in tables):
        raise TransferError("the charge tables to average differ in their levels")
    mean = np.mean(tables, axis=0)
    if np.any(np.ptp([table[:, 0] for table in tables], axis=0) > 6e-12):
        raise TransferError("the charge tables to average place a level more than 6 ps apart")
    return [tuple(row) for row in mean]
