"""Per-corner parameter table of the loop model: DCO periods per band, replica ratios and detector figures."""
import csv
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

COARSE_TOP = 127
COARSE_MID = 64
FINE_MID = 32
FINE_TOP = 63
BANDS = 8

BAND_COLUMNS = ('band', 'zero_ns', 'middle_ns', 'full_ns', 'fine_step_ps', 'replica_low_ratio',
                'replica_high_ratio')
# columns that older tables lack, read as 1
START_COLUMNS = ('replica_low_start', 'replica_high_start')


@dataclass(frozen=True)
class BandPeriods:
    """Main ring periods (s) at coarse 0, COARSE_MID and COARSE_TOP with the fine code at FINE_MID.

    replica_low_ratio is the period of replica L over the main ring's at coarse COARSE_TOP, and
    replica_high_ratio that of replica H over the main ring's at coarse 0 (header drop and mismatch), both
    with the header on long enough for its supply to settle, as at cold start. replica_low_start and
    replica_high_start are each replica's period in the live count, soon after its header turns on, over
    its settled period.
    """
    zero: float
    middle: float
    full: float
    fine_step: float
    replica_low_ratio: float = 1.0
    replica_high_ratio: float = 1.0
    replica_low_start: float = 1.0
    replica_high_start: float = 1.0

    def __post_init__(self):
        for name in ('zero', 'middle', 'full', 'fine_step', 'replica_low_ratio', 'replica_high_ratio',
                     'replica_low_start', 'replica_high_start'):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f'{name} must be a positive finite number, not {value!r}')
        if not self.zero < self.middle < self.full:
            raise ValueError('periods must grow with the coarse code')

    @property
    def coarse_step(self):
        return (self.full - self.zero) / COARSE_TOP

    def period(self, coarse, fine):
        """Quadratic through the three measured points in coarse, linear in fine."""
        x = coarse / COARSE_TOP
        xm = COARSE_MID / COARSE_TOP
        span = self.full - self.zero
        bow = (self.middle - self.zero - span * xm) / (xm * (1 - xm))
        return self.zero + span * x + bow * x * (1 - x) + (fine - FINE_MID) * self.fine_step

    def bow_fraction(self):
        """Mid-code deviation from the straight line between the end points, as a fraction of the span."""
        xm = COARSE_MID / COARSE_TOP
        return (self.middle - self.zero - (self.full - self.zero) * xm) / (self.full - self.zero)


@dataclass(frozen=True)
class CornerParams:
    corner: str
    bands: tuple
    window: float                   # lock detector TLD (s)
    detector_offset: float = 0.0    # phase error (s) at which early flips
    restart_skew: float = 0.0       # first feedback edge after restart against the matched reference (s)
    drift: float = 0.0              # common period change of all rings since cold start
    tracking_error: float = 0.0     # main ring period change not seen by the replicas
    placeholder: bool = False
    source: str = ''
    near: tuple = None              # near-window edges (early, late) in s; the corner's NEAR_WINDOWS when None

    def __post_init__(self):
        if len(self.bands) != BANDS:
            raise ValueError(f'{len(self.bands)} bands, expected {BANDS}')
        if not (math.isfinite(self.window) and self.window > 0):
            raise ValueError('window must be positive')
        if self.near is None:
            if self.corner not in NEAR_WINDOWS:
                raise ValueError(f'no near window given and none measured at corner {self.corner!r}')
            object.__setattr__(self, 'near', NEAR_WINDOWS[self.corner])
        early, late = self.near
        if not (math.isfinite(early) and math.isfinite(late) and early < 0 < late):
            raise ValueError(f'near window {self.near} must hold zero between finite edges')

    def with_changes(self, **changes):
        return replace(self, **changes)


# Placeholder tables. These periods stand in for the dco and fea benches until those tables are read at each
# corner, and are only used to exercise the model; no figure computed from them is a result.
_PLACEHOLDER_TT = [
    # period at coarse 0 (ns), coarse step (ps), fine step (ps, 0.1% of the period at mid-code)
    (3.91, 10.0, 4.55), (3.15, 8.1, 3.67), (2.54, 6.5, 2.96), (2.04, 5.2, 2.37),
    (1.65, 4.2, 1.92), (1.33, 3.4, 1.55), (1.07, 2.7, 1.24), (0.867, 2.2, 1.01),
]
_PLACEHOLDER_SCALE = {'tt': 1.0, 'ss': 1.0 / 0.65, 'ff': 1.0 / 1.4}

# Lock window TLD at M = 8, measured on the lockdet bench (schematic) at each corner
LOCK_WINDOWS = {'tt': 502.9e-12, 'ss': 658.2e-12, 'ff': 395.3e-12}

# Near-window edges at M = 8, fb early and fb late against ref_m, from the same bench
NEAR_WINDOWS = {'tt': (-83.0e-12, 75.2e-12), 'ss': (-118.2e-12, 96.7e-12), 'ff': (-43.9e-12, 77.1e-12)}


def placeholder(corner='tt'):
    """Placeholder periods scaled to the corner, with the corner's measured lock window."""
    scale, window = _PLACEHOLDER_SCALE[corner], LOCK_WINDOWS[corner]
    bands = []
    for zero_ns, step_ps, fine_ps in _PLACEHOLDER_TT:
        zero = zero_ns * 1e-9 * scale
        full = zero + COARSE_TOP * step_ps * 1e-12 * scale
        middle = zero + (full - zero) * (COARSE_MID / COARSE_TOP + 0.004)
        bands.append(BandPeriods(zero, middle, full, fine_ps * 1e-12 * scale, 1.01, 1.01))
    return CornerParams(corner, tuple(bands), window, placeholder=True, source='placeholder')


def _band_from_row(row, where):
    try:
        return BandPeriods(
            zero=float(row['zero_ns']) * 1e-9,
            middle=float(row['middle_ns']) * 1e-9,
            full=float(row['full_ns']) * 1e-9,
            fine_step=float(row['fine_step_ps']) * 1e-12,
            replica_low_ratio=float(row['replica_low_ratio']),
            replica_high_ratio=float(row['replica_high_ratio']),
            **{name: float(row[name]) for name in START_COLUMNS if row.get(name) not in (None, '')},
        )
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f'{where}: {error}') from None


def _ordered(rows, where):
    numbers = [int(row['band']) for row in rows]
    if sorted(numbers) != list(range(BANDS)):
        raise ValueError(f'{where}: bands {numbers}, expected 0 to {BANDS - 1} once each')
    return [row for _, row in sorted(zip(numbers, rows), key=lambda pair: pair[0])]


def load_json(path, window=None, near=None):
    """Table written by the fea bench, one entry a band; window (s) is given where the file has none, and the
    near window where it is not the corner's."""
    path = Path(path)
    data = json.loads(path.read_text())
    if window is None:
        window = float(data['window_ps']) * 1e-12
    rows = _ordered(data['bands'], path)
    bands = tuple(_band_from_row(row, f'{path} band {row["band"]}') for row in rows)
    return CornerParams(
        corner=str(data['corner']),
        bands=bands,
        window=window,
        detector_offset=float(data.get('detector_offset_ps', 0.0)) * 1e-12,
        restart_skew=float(data.get('restart_skew_ps', 0.0)) * 1e-12,
        placeholder=bool(data.get('placeholder', False)),
        source=str(data.get('source', path)),
        near=near,
    )


def load_csv(path, corner, window, detector_offset=0.0, restart_skew=0.0):
    """Band table as CSV with the columns of BAND_COLUMNS; the corner figures come as arguments (s)."""
    path = Path(path)
    with path.open(newline='') as handle:
        reader = csv.DictReader(handle)
        missing = set(BAND_COLUMNS) - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f'{path}: missing columns {sorted(missing)}')
        rows = _ordered(list(reader), path)
    bands = tuple(_band_from_row(row, f'{path} band {row["band"]}') for row in rows)
    return CornerParams(corner, bands, window, detector_offset, restart_skew, source=str(path))


def band_rows(params):
    """Rows for load_json or load_csv from a parameter set."""
    return [dict(band=b, zero_ns=p.zero * 1e9, middle_ns=p.middle * 1e9, full_ns=p.full * 1e9,
                 fine_step_ps=p.fine_step * 1e12, replica_low_ratio=p.replica_low_ratio,
                 replica_high_ratio=p.replica_high_ratio, replica_low_start=p.replica_low_start,
                 replica_high_start=p.replica_high_start) for b, p in enumerate(params.bands)]
