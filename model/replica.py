"""The replica, its divider and its comparator, as the calibration logic sees them.

Circuit (circuits/tx_replica.spice): four replica legs (copies of the driver's leg, pull-up
conducting) drive the external resistor rext to ground; a pair of four pull-up legs (pu code)
over four pull-down legs (pd code) meets at node pdn; a res_high_po divider gives ref, about
vdd / 2; a StrongARM comparator with no offset trim gives cmp_out = 1 when the selected level
(rext for cal_pd = 0, pdn for cal_pd = 1) is above ref.

Equations. R4(side, code, u) is the resistance of four legs of one side at a code, with u volts
across them (u is the "drop": vdd - v for the pull-up, v for the pull-down). Then

    rext level:  v_rext solves  (vdd - v) / R4(pu, pu_code, vdd - v) = v / rext
    pdn level:   v_pdn  solves  (vdd - v) / R4(pu, pu_code, vdd - v) = v / R4(pd, pd_code, v)
    decision:    cmp_out = 1  if  level - ref + offset_v + noise_v * n > 0,  n ~ N(0, 1) (seeded)

and the driver's output impedance at the specification's operating point (one half, 32 legs, a
50 ohm load to vdd / 2), zout_pu = (vdd - v_pad) / i_pad driving high, zout_pd = v_pad / i_pad
driving low. Both sources of R4 below give it at five conditions of a corner (the corner, its
supply -5 % and +5 %, 0 C and 100 C); between them a figure x is interpolated as

    x(vdd, T) = x_c + [x_v(vdd) - x_c] + [x_T(T) - x_c]

with x_v piecewise linear in vdd through (vdd_lo, vdd_c, vdd_hi) at the corner's temperature and
x_T piecewise linear in T through (0 C, T_c, 100 C) at the corner's supply (linear beyond the ends,
within MAX_VDD_REL and the TEMP_RANGE).

Two sources of R4:
- nominal: the parametric leg R4(code, u) = Rp + (1 + k1 u + k2 u^2) / (Gb + n(code) Gu) for each
  side and condition, where n(code) = (code >> 1) + HALF_UNIT[side] (code & 1) is the number of
  trim units that the six-bit code puts on (bit 0 the half unit, bits 1..5 the units of weight 1
  to 16, txlane/codes.py), with the values of NOMINAL below (typical corner, fitted to the DC
  tables of one run of the five-bit trim, whose code k is n = k units; the run is named there).
  Used by the logic's bench (no corners) through nominal_comparator.
- tables: the DC tables of model/dctables.py at the bench's own corner: R4 of the pull-up from the
  replica's own rext sweep (a quadratic in u through its three points a code); R4 of the pull-down
  a quadratic in u through three points a code: the driver half's pull-down at the specification's
  operating point (32 legs, x 32/4) and the replica's pdn at pu = pd and at a pull-up PAIR_SHIFT (12) codes
  away (where the pull-down carries the pull-up's current); zout straight from the half's table.
  Used by table_comparator (model bench, drift runs).

The dependency runs one way: model/dctables.py (the block simulations and their tables' file)
builds on this module; this module takes the tables as a dict and reads no file.
"""
import math

import numpy as np
from scipy.optimize import brentq

from txlane import codes as txcodes

NCODES = txcodes.NCODES
CODE_BITS = txcodes.CODE_BITS
LEGS_HALF = 32
LEGS_REPLICA = 4
R_LOAD = 50.0
REXT_OHM = 422.0          # the external precision resistor of the design (README: why 422 ohm)
MAX_VDD_REL = 0.10        # supplies further than this from the corner's are refused
TEMP_RANGE = (-10.0, 110.0)

# The comparator's offset and noise, as stated for the model (docs/model.md gives the reasoning).
# OFFSET_SIGMA_V: sigma of the untrimmed StrongARM's input-referred offset, from its input pair:
#   each side is one instance of sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4, and the kit's threshold
#   mismatch is sw_mm_vth0 / sqrt(l w mult) with sw_mm_vth0 = 3.356 mV um (models_global.spice
#   of the kit's combined models). The value below was taken when the pair was written with m = 4
#   and no mult, one draw for the four copies: 2.37 mV a side, 3.36 mV for the pair's difference.
#   The pair is now written mult = 4 m = 4 (circuits/tx_replica.spice), as the kit expects, and
#   the kit draws 1.19 mV a side, 1.68 mV for the pair: the 3.36 mV kept here is twice the pair's
#   sigma, a pessimistic offset, until the model's figures that use it (the model bench's codes
#   at +1 sigma, docs/model.md) are taken again. The latch's mismatch, divided by the pair's gain
#   when it resolves, is left out (an estimate).
# NOISE_RMS_V: input-referred noise of one decision (thermal noise of the pair and the
#   kT/C of the 1 pF hold capacitors, sqrt(kT/C) = 64 uV a side), an estimate.
OFFSET_SIGMA_V = 3.36e-3
NOISE_RMS_V = 0.5e-3
# The level must have settled when the comparator is clocked. With only the side that cal_pd
# selects conducting, a change of side starts the newly selected node at a rail (rext at vss, pdn
# at vdd): tx_replica's header (the replica bench's continuous replay at ss, schematic) gives the
# comparator's input -33 / -6.0 / -1.1 mV from its operating point at a quarter, half and three
# quarters of the handshake's 21.3 ns, and within -0.255 mV at the decision's edge. So a decision
# is taken as settled only 21.0 ns or more after a change of pu, pd, cal_pd or en (the handshake's
# two word clocks, 21.33 ns); a decision taken sooner raises (the model cannot say what it would
# be).
SETTLE_NS = 21.0
# The replica's wake-up (tx_logic's rep_en rising after a sleep, before a watchdog check): the
# comparator's input difference starts far below its operating point (the divider and its 1.9 pF
# bypass, and the 1 pF hold capacitor at inn, start discharged) and settles as
#   error(t) = WAKE_ERROR_V * exp(-(t - t_wake) / WAKE_TAU_NS),
# fitted at ss, the slowest corner, over word clocks 10 to 40 after the wake (within 0.3 % of
# the transistors there and at word clock 42, the first decision of a check; tt 32.0 ns and
# -0.91 V, ff 31.4 ns and -0.86 V): benches/replica/wake.py settling() on the schematic of
# tx_replica at the ss codes 50 / 51, the same for cal_pd 0 and 1 (docs/logic.md, "Replica sleep").
# Before word clock 10 the transistors' error is larger still (-1.7 V at the wake).
WAKE_ERROR_V = -0.986
WAKE_TAU_NS = 33.7

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
# The nominal parametric replica: typical corner (process tt, resistors and capacitors typical).
# Fitted to the DC tables of model/dctables.py from `signoff sim signoff/tx.toml modeldev
# --corner tt` (schematic, 2026-12-19; the stage's dc/tables.json): per side and condition
# (vdd, temp, Rp ohm, Gb S, Gu S, k1 1/V, k2 1/V^2) of R4 = Rp + (1 + k1 u + k2 u^2) / (Gb + code Gu),
# four legs, least squares on the simulated points (pull-up: the replica's four rext points and
# the half's operating point a code; pull-down: the half's operating point and the pull-down
# pair's two levels a code). Largest error of the fit: 2.0 % over every point, 0.9 % for drops
# of 0.6 to 1.2 V (where the calibration balances). These constants are per unit of the trim (the
# five-bit trim's code k is k units), and the six-bit codes map onto units through n(code) with
# HALF_UNIT below; the parameters are not refitted on six-bit tables (none had been simulated when
# the six-bit codes came in): derived, nominal.
NOMINAL = {
    "pu": {
        "corner": (1.8, 27, 268.412, 0.0028151, 0.000442327, -0.319625, 0.511091),
        "vdd_lo": (1.71, 27, 272.41, 0.00258864, 0.000408838, -0.419323, 0.65856),
        "vdd_hi": (1.89, 27, 265.187, 0.00301667, 0.000470638, -0.235748, 0.397216),
        "t_lo": (1.8, 0, 266.397, 0.00285271, 0.000454371, -0.39857, 0.58527),
        "t_hi": (1.8, 100, 275.126, 0.00269356, 0.00041226, -0.173398, 0.371013),
    },
    "pd": {
        "corner": (1.8, 27, 242.045, 0.00211579, 0.000392202, -0.442802, 0.514477),
        "vdd_lo": (1.71, 27, 243.106, 0.00198736, 0.000370349, -0.494684, 0.610963),
        "vdd_hi": (1.89, 27, 241.317, 0.00223562, 0.000412891, -0.398296, 0.437702),
        "t_lo": (1.8, 0, 237.827, 0.00238478, 0.00044391, -0.444844, 0.521031),
        "t_hi": (1.8, 100, 255.275, 0.00160711, 0.000294873, -0.420098, 0.486209),
    },
}
# The divider's reference over vdd at the same conditions (same run): ref / vdd.
NOMINAL_REF_RATIO = {"corner": 0.500085, "vdd_lo": 0.500077, "vdd_hi": 0.500092,
                     "t_lo": 0.500041, "t_hi": 0.500191}

CONDITION_NAMES = ("corner", "vdd_lo", "vdd_hi", "t_lo", "t_hi")
# The half unit's weight in trim units, per side (nominal, typical corner): the weight at which
# this model's zout at the odd codes 5..57 lies where the six-bit tx_sst_half's own does between
# its even neighbours (least squares on (z(2k) - z(2k+1)) / (z(2k) - z(2k+2)), rms error 0.001),
# from a scratch run of the DC half deck of model/dctables.py on the six-bit tx_sst_half schematic
# at tt, 1.8 V, 27 C (2026-12-20); at the even codes this model's zout and that table's agree
# within 0.17 % (codes 10..40). tx_sst_half's header gives 0.50 to 0.53 (pull-up) and 0.49 to
# 0.51 (pull-down) of a unit's current for the half-unit devices alone at 0.1 V.
HALF_UNIT = {"pu": 0.52, "pd": 0.50}


def trim_units(code, side):
    """n(code): the trim units that a six-bit code puts on, bit 0 counting HALF_UNIT[side]."""
    code = np.asarray(code)
    return (code >> 1) + HALF_UNIT[side] * (code & 1)


class ReplicaError(ValueError):
    """A code, condition or table the replica model cannot serve."""


def check_code(code, what="code"):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < NCODES:
        raise ReplicaError(f"{what} {code!r} is not an integer 0..{NCODES - 1}")
    return int(code)


class Conditions:
    """The five conditions of a corner and the interpolation between them (module docstring)."""

    def __init__(self, conds):
        missing = [n for n in ("corner", "vdd_lo", "vdd_hi") if n not in conds]
        if missing:
            raise ReplicaError(f"conditions lack {missing}")
        self.conds = {k: (float(v[0]), float(v[1])) for k, v in conds.items()}
        self.vdd_c, self.temp_c = self.conds["corner"]
        vs = [(self.conds[n][0], n) for n in ("vdd_lo", "corner", "vdd_hi")]
        ts = [(self.conds[n][1], n) for n in ("t_lo", "corner", "t_hi") if n in self.conds]
        # at a corner whose temperature is 0 or 100 C the corner itself stands for that end
        ts = sorted({t: n for t, n in sorted(ts, key=lambda p: p[1] != "corner")}.items())
        self.v_axis = sorted(vs)
        self.t_axis = ts
        if len(self.t_axis) < 2:
            raise ReplicaError("conditions need two temperatures or more")

    def check(self, vdd, temp):
        if not (abs(vdd / self.vdd_c - 1) <= MAX_VDD_REL):
            raise ReplicaError(f"supply {vdd} V is more than {MAX_VDD_REL:.0%} from the corner's {self.vdd_c} V")
        if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            raise ReplicaError(f"temperature {temp} C outside {TEMP_RANGE}")

    @staticmethod
    def _weights(axis, x):
        """Linear weights of x on the axis [(position, name), ...], extrapolated at the ends."""
        pos = [p for p, _ in axis]
        i = int(np.clip(np.searchsorted(pos, x) - 1, 0, len(pos) - 2))
        f = (x - pos[i]) / (pos[i + 1] - pos[i])
        return {axis[i][1]: 1 - f, axis[i + 1][1]: f}

    def weights(self, vdd, temp):
        """Weights w[name] with x(vdd, T) = sum w[name] x[name] (module docstring)."""
        self.check(vdd, temp)
        w = {"corner": -1.0}
        for axis, x in ((self.v_axis, vdd), (self.t_axis, temp)):
            for name, value in self._weights(axis, x).items():
                w[name] = w.get(name, 0.0) + value
        return {k: v for k, v in w.items() if v != 0.0}


class ReplicaModel:
    """Levels of the replica and impedance of the driver against code, supply and temperature.

    r4[side][cond](code, u) -> ohm (four legs, u volts across), ref[cond] = ref / vdd,
    zout[side][cond][code] -> ohm (one half at the specification's operating point, or None for
    the nominal source, where it is solved from r4).
    """

    def __init__(self, conds, r4, ref_ratio, zout=None, source=""):
        self.conditions = Conditions(conds)
        self.r4 = r4
        self.ref_ratio = ref_ratio
        self.zout_tables = zout
        self.source = source
        for side in ("pu", "pd"):
            for name in self.conditions.conds:
                if name not in r4[side] or name not in ref_ratio:
                    raise ReplicaError(f"no {side} data at condition {name}")

    # ------------------------------------------------------------------ construction
    @classmethod
    def nominal(cls):
        conds = {name: NOMINAL["pu"][name][:2] for name in CONDITION_NAMES}
        r4 = {side: {name: _leg_formula(NOMINAL[side][name][2:], side) for name in CONDITION_NAMES}
              for side in ("pu", "pd")}
        return cls(conds, r4, dict(NOMINAL_REF_RATIO), None, "nominal (typical corner, NOMINAL)")

    @classmethod
    def from_tables(cls, tables):
        """From the tables of model/dctables.py, as the dict that its simulate() returns and its
        load() reads from a file (model/dctables.py depends on this module, not the reverse)."""
        if not isinstance(tables, dict):
            raise ReplicaError(f"tables must be the dict of model/dctables.py (dctables.load reads "
                               f"a file), got {type(tables).__name__}")
        try:
            conds = {k: tuple(v) for k, v in tables["conditions"].items()}
            r4 = {"pu": {}, "pd": {}}
            zout = {"pu": {}, "pd": {}}
            ref = {}
            for name, (vdd, _) in conds.items():
                rep = tables["replica"][name]
                drop = vdd - np.asarray(rep["v_rext"], float)
                r4["pu"][name] = _quadratic_rows(drop, drop / np.asarray(rep["i_rext"], float))
                half = tables["half"][name]["pd"]
                u1 = np.asarray(half["drop"], float)
                r1 = LEGS_HALF / LEGS_REPLICA * u1 / np.asarray(half["i_pad"], float)
                # at pdn the pull-down carries the pull-up's current
                pts_u, pts_r = [u1], [r1]
                for pu, v in ((np.arange(NCODES), rep["pdn_diag"]), (rep["pdn2_pu"], rep["pdn2"])):
                    pu, v = np.asarray(pu, int), np.asarray(v, float)
                    i = (vdd - v) / r4["pu"][name](pu, vdd - v)
                    pts_u.append(v)
                    pts_r.append(v / i)
                r4["pd"][name] = _quadratic_rows(np.stack(pts_u, axis=1), np.stack(pts_r, axis=1))
                for side in ("pu", "pd"):
                    z = np.asarray(tables["half"][name][side]["zout"], float)
                    if z.shape != (NCODES,) or not np.all(np.isfinite(z) & (z > 0)):
                        raise ReplicaError(f"zout table at {name} {side} is not {NCODES} positive values")
                    zout[side][name] = z
                ref[name] = float(rep["ref"]) / vdd
        except (KeyError, TypeError, IndexError) as error:
            raise ReplicaError(f"tables lack an entry: {error!r}") from None
        return cls(conds, r4, ref, zout, "tables of model/dctables.py")

    # ------------------------------------------------------------------ figures
    def _r4(self, side, code, u, w):
        return sum(wk * self.r4[side][name](code, u) for name, wk in w.items())

    def ref(self, vdd, temp):
        w = self.conditions.weights(vdd, temp)
        return vdd * sum(wk * self.ref_ratio[name] for name, wk in w.items())

    def v_rext(self, pu, vdd, temp, rext_ohm):
        """The pull-up replica's level on rext (V)."""
        pu = check_code(pu, "pu code")
        if not rext_ohm > 0:
            raise ReplicaError(f"rext {rext_ohm!r} ohm is not a positive resistance")
        w = self.conditions.weights(vdd, temp)
        f = lambda v: (vdd - v) / self._r4("pu", pu, vdd - v, w) - v / rext_ohm
        return brentq(f, 1e-6, vdd - 1e-6, xtol=1e-9)

    def v_pdn(self, pu, pd, vdd, temp):
        """The pull-down pair's node pdn (V)."""
        pu, pd = check_code(pu, "pu code"), check_code(pd, "pd code")
        w = self.conditions.weights(vdd, temp)
        f = lambda v: (vdd - v) / self._r4("pu", pu, vdd - v, w) - v / self._r4("pd", pd, v, w)
        return brentq(f, 1e-6, vdd - 1e-6, xtol=1e-9)

    def level(self, pu, pd, cal_pd, vdd, temp, rext_ohm):
        """The level that cal_pd selects into the comparator (V)."""
        if cal_pd not in (0, 1):
            raise ReplicaError(f"cal_pd {cal_pd!r} is not 0 or 1")
        return self.v_pdn(pu, pd, vdd, temp) if cal_pd else self.v_rext(pu, vdd, temp, rext_ohm)

    def zout(self, pu, pd, vdd, temp):
        """(zout_pu, zout_pd) of one driver half at codes pu, pd (ohm), the specification's
        operating point: a 50 ohm load to vdd / 2."""
        pu, pd = check_code(pu, "pu code"), check_code(pd, "pd code")
        w = self.conditions.weights(vdd, temp)
        if self.zout_tables is not None:
            return tuple(float(sum(wk * self.zout_tables[side][name][code] for name, wk in w.items()))
                         for side, code in (("pu", pu), ("pd", pd)))
        out = []
        for side, code in (("pu", pu), ("pd", pd)):
            z = R_LOAD
            for _ in range(60):   # fixed point: z = R4(u) / 8 with u = (vdd / 2) z / (z + 50)
                u = 0.5 * vdd * z / (z + R_LOAD)
                z_new = self._r4(side, code, u, w) * LEGS_REPLICA / LEGS_HALF
                if abs(z_new - z) < 1e-9:
                    break
                z = z_new
            out.append(float(z_new))
        return tuple(out)

    def _bisect(self, f, vdd, n):
        """Roots of f(v) (an array of n, decreasing in v) on (0, vdd), by bisection to 1 uV."""
        lo, hi = np.full(n, 1e-6), np.full(n, vdd - 1e-6)
        for _ in range(42):
            mid = 0.5 * (lo + hi)
            pos = f(mid) > 0
            lo, hi = np.where(pos, mid, lo), np.where(pos, hi, mid)
        return 0.5 * (lo + hi)

    def v_rext_all(self, vdd, temp, rext_ohm):
        """The rext level at every pu code 0..CODE_MAX (V)."""
        w = self.conditions.weights(vdd, temp)
        codes = np.arange(NCODES)
        return self._bisect(lambda v: (vdd - v) / self._r4("pu", codes, vdd - v, w) - v / rext_ohm,
                            vdd, NCODES)

    def v_pdn_all(self, pu, vdd, temp):
        """pdn at pull-up code pu and every pd code 0..CODE_MAX (V)."""
        pu = check_code(pu, "pu code")
        w = self.conditions.weights(vdd, temp)
        codes = np.arange(NCODES)
        return self._bisect(lambda v: (vdd - v) / self._r4("pu", pu, vdd - v, w)
                            - v / self._r4("pd", codes, v, w), vdd, NCODES)

    def settled_codes(self, vdd, temp, rext_ohm, offset_v=0.0):
        """(pu, pd) that calibration settles at: the strongest pull-up code whose rext level is
        still below ref, then at that pull-up the strongest pull-down code whose pdn is still
        above ref (the last code on the weak side, where the logic's search settles); 0 where
        no code is. offset_v: the comparator's offset, added to the level as in decide()
        (0.0: an ideal comparator); noise is not in this figure."""
        ref = self.ref(vdd, temp)
        below = np.flatnonzero(self.v_rext_all(vdd, temp, rext_ohm) + offset_v < ref)
        pu = int(below.max()) if below.size else 0
        above = np.flatnonzero(self.v_pdn_all(pu, vdd, temp) + offset_v > ref)
        pd = int(above.max()) if above.size else 0
        return pu, pd

    def levels(self, pu, pd, vdd, temp, rext_ohm):
        """All the replica's levels at these codes: v_rext, v_pdn, ref (V)."""
        return {"v_rext": self.v_rext(pu, vdd, temp, rext_ohm), "v_pdn": self.v_pdn(pu, pd, vdd, temp),
                "ref": self.ref(vdd, temp)}


def _leg_formula(params, side):
    rp, gb, gu, k1, k2 = (float(p) for p in params)
    return lambda code, u: rp + (1 + k1 * u + k2 * u * u) / (gb + trim_units(code, side) * gu)


def _quadratic_rows(drop, resistance):
    """Per code, the quadratic in u through its points (u, R); returns f(code, u)."""
    drop, resistance = np.asarray(drop, float), np.asarray(resistance, float)
    if drop.shape != resistance.shape or drop.shape[0] != NCODES or drop.shape[1] < 3:
        raise ReplicaError(f"need {NCODES} codes of 3 points or more, got {drop.shape}")
    if not (np.all(np.isfinite(resistance)) and np.all(resistance > 0) and np.all(drop > 0)):
        raise ReplicaError("replica table holds a resistance or drop that is not positive")
    coeffs = np.array([np.polyfit(drop[c], resistance[c], 2) for c in range(NCODES)])

    def r4(code, u):
        c = coeffs[code]
        return (c[..., 0] * u + c[..., 1]) * u + c[..., 2]
    return r4


# ---------------------------------------------------------------------- the comparator
def _profile(value, what):
    """A number, or a piecewise-linear [[t_ns, value], ...] with increasing times."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise ReplicaError(f"{what} {value!r} is not finite")
        v = float(value)
        return lambda t: v
    try:
        pts = np.asarray(value, float)
    except (TypeError, ValueError):
        raise ReplicaError(f"{what} must be a number or [[t_ns, value], ...], got {value!r}") from None
    if pts.ndim != 2 or pts.shape[1] != 2 or len(pts) < 1 or not np.all(np.isfinite(pts)):
        raise ReplicaError(f"{what} must be a number or [[t_ns, value], ...], got {value!r}")
    if np.any(np.diff(pts[:, 0]) <= 0):
        raise ReplicaError(f"{what}: times do not increase")
    return lambda t: float(np.interp(t, pts[:, 0], pts[:, 1]))


class Comparator:
    """The StrongARM with its stated offset and noise, fed by the replica model.

    decide(pu, pd, cal_pd, en, t_ns, t_change_ns) -> 1 when the selected level, plus offset_v and
    a seeded normal draw of noise_v rms, is above ref at vdd(t_ns) and temp(t_ns); with en = 0
    the replica and the divider are off, both inputs at 0 V, and the offset and noise decide.
    en is the replica's enable (tx_logic's rep_en). replica_enable(t_ns, en), which the harness
    calls at each change of rep_en, records the wake-up: a decision after it carries the wake-up
    error WAKE_ERROR_V * exp(-(t - t_wake) / WAKE_TAU_NS) on its input; a comparator never told
    (a direct caller of decide()) has no wake-up error, and one told en = 0 refuses a decision
    with en = 1 (the harness would have told it of the rise).
    """

    def __init__(self, model, *, rext_ohm, offset_v, noise_v, seed, vdd, temp, settle_ns=SETTLE_NS):
        if not (isinstance(rext_ohm, (int, float)) and rext_ohm > 0):
            raise ReplicaError(f"rext_ohm {rext_ohm!r} is not a positive resistance")
        if not (isinstance(offset_v, (int, float)) and math.isfinite(offset_v)):
            raise ReplicaError(f"offset_v {offset_v!r} is not a number")
        if not (isinstance(noise_v, (int, float)) and noise_v >= 0):
            raise ReplicaError(f"noise_v {noise_v!r} is not a non-negative number")
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise ReplicaError(f"seed {seed!r} is not an integer")
        self.model = model
        self.rext_ohm, self.offset_v, self.noise_v = float(rext_ohm), float(offset_v), float(noise_v)
        self.vdd, self.temp = _profile(vdd, "vdd"), _profile(temp, "temp")
        self.rng = np.random.default_rng(seed)
        self.settle_ns = float(settle_ns)
        self.decisions = 0
        self.told = None           # the last rep_en the harness reported, or None
        self.t_wake_ns = None

    def replica_enable(self, t_ns, en):
        if en not in (0, 1) or isinstance(en, bool):
            raise ReplicaError(f"rep_en {en!r} is not 0 or 1")
        if not (isinstance(t_ns, (int, float)) and math.isfinite(t_ns)):
            raise ReplicaError(f"wake time {t_ns!r} is not a number")
        if en and self.told != 1:
            self.t_wake_ns = float(t_ns)
        self.told = en

    def wake_error_v(self, t_ns):
        """The wake-up error on the comparator's input at t_ns (0 when no wake was reported)."""
        if self.t_wake_ns is None:
            return 0.0
        return WAKE_ERROR_V * math.exp(-(t_ns - self.t_wake_ns) / WAKE_TAU_NS)

    def decide(self, pu, pd, cal_pd, en, t_ns, t_change_ns):
        if t_change_ns is not None and t_ns - t_change_ns < self.settle_ns:
            raise ReplicaError(f"comparator clocked {t_ns - t_change_ns:.3f} ns after a change of "
                               f"pu/pd/cal_pd/en at {t_change_ns} ns: the level has not settled "
                               f"(needs {self.settle_ns} ns)")
        if en not in (0, 1):
            raise ReplicaError(f"en {en!r} is not 0 or 1")
        vdd, temp = self.vdd(t_ns), self.temp(t_ns)
        # both codes are checked whichever side is selected: a code outside 0..63 is refused
        check_code(pu, "pu code"), check_code(pd, "pd code")
        if self.told is not None and self.told != en:
            raise ReplicaError(f"a decision with en {en} while the replica's enable was reported {self.told}")
        if en:
            diff = (self.model.level(pu, pd, cal_pd, vdd, temp, self.rext_ohm) - self.model.ref(vdd, temp)
                    + self.wake_error_v(t_ns))
        else:
            diff = 0.0
        noise = self.noise_v * self.rng.standard_normal() if self.noise_v else 0.0
        self.decisions += 1
        return 1 if diff + self.offset_v + noise > 0 else 0


def nominal_comparator(*, rext_ohm, offset_v, noise_v, seed, vdd, temp):
    """The comparator on the nominal parametric replica (typical corner): for the logic's bench.

    Every argument is required: rext_ohm (the design's is REXT_OHM), offset_v (the stated sigma
    is OFFSET_SIGMA_V), noise_v (NOISE_RMS_V), seed, vdd and temp (numbers or [[t_ns, x], ...]).
    """
    return Comparator(ReplicaModel.nominal(), rext_ohm=rext_ohm, offset_v=offset_v,
                      noise_v=noise_v, seed=seed, vdd=vdd, temp=temp)


def table_comparator(tables, *, rext_ohm, offset_v, noise_v, seed, vdd, temp):
    """The comparator on the DC tables of one corner (the dict of model/dctables.py; its
    table_comparator takes the path of their file)."""
    return Comparator(ReplicaModel.from_tables(tables), rext_ohm=rext_ohm, offset_v=offset_v,
                      noise_v=noise_v, seed=seed, vdd=vdd, temp=temp)
