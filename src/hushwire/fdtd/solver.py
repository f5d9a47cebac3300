"""Multiconductor FDTD with nth-power CMOS driver terminals (active-shielding paper, section 3).

Telegrapher equations (1)-(2) for an n-line system with full per-length R (diagonal), L, C
(Maxwell: positive diagonal, negative off-diagonals) and G, discretised by leap-frog (3)-(6):
voltages V_k (k = 0..NX, n x (NX+1)) at integer time steps, currents I_k (n x NX) at half space
and time steps,

    (L/dt + R/2) I^{n+3/2} = (L/dt - R/2) I^{n+1/2} - (V_{k+1}^{n+1} - V_k^{n+1}) / dX      (4)
    (C/dt + G/2) V^{n+1}   = (C/dt - G/2) V^n      - (I_k^{n+1/2} - I_{k-1}^{n+1/2}) / dX   (6)

Near end (eqs (14)-(17)): a half cell (dX/2) C plus each line's own driver. The driver current
into the line is I0 = Ip - In + Cm d(Vs - V1)/dt - Cd dV1/dt (eq. (16)); Ip and In come from
hushwire.device.nthpower.NthPower (eqs (8)-(13)), evaluated trapezoidally (mean of steps n and
n+1, i.e. I0^{n+1/2} of eq. (14)). The resulting node equation is nonlinear in V1^{n+1} and
coupled over the lines by C, and is solved by **Newton's method on the node equation at every
step** (n x n Jacobian). The driver I(V) at the step's gate voltage is NthPower.ids sampled on
a 2 mV grid (rebuilt whenever a gate voltage changes) and interpolated linearly, so dI/dV is
the local slope; converged when the update is below 1e-9 V.

Far end (eqs (18)-(21)): half cell (dX/2) C plus a capacitive load Cl per line (linear, solved
with a precomputed matrix).

Courant limit: dt <= dX / v_max, v_max = 1 / sqrt(lambda_min(L C)), the fastest mode of the
line (equivalently the largest eigenvalue of (LC)^-1). A requested dt above it is refused.
"""
from dataclasses import dataclass, field

import numpy as np

from ..device.nthpower import NthPower
from ..errors import HushwireError

MAX_LINES = 8
NEWTON_TOL = 1e-9
NEWTON_MAX = 50
TABLE_STEP = 2e-3   # V, driver I(V) table grid
TABLE_WINDOW = 0.15  # V, half width of the table window rebuilt at every step of an input ramp
C_BATCH = 32         # compiled loop: steps per batch of per-step tables during input ramps
C_WINDOW = 0.08      # V, half width of those tables' window
C_MARGIN = 0.02      # V, a step starts only this far inside its window


# --------------------------------------------------------------------------- inputs
@dataclass
class Line:
    """Per-length matrices of an n-line system (what wire.rlc.LineParams holds)."""
    R: np.ndarray          # (n,) ohm/m
    L: np.ndarray          # (n,n) H/m
    C: np.ndarray          # (n,n) F/m Maxwell
    G: np.ndarray = None   # (n,n) S/m

    @classmethod
    def of(cls, p):
        """Accept a LineParams-like object (attributes R, L, C, optionally G)."""
        R = np.asarray(p.R, float)
        R = np.diag(R) if R.ndim == 2 else R
        G = getattr(p, "G", None)
        return cls(R, np.asarray(p.L, float), np.asarray(p.C, float),
                   None if G is None else np.asarray(G, float))

    @property
    def n(self):
        return len(self.R)


@dataclass
class Driver:
    """CMOS output stage driving one line: nMOS/pMOS NthPower at their W, L; Cm gate-drain,
    Cd drain to ground (F); vdd (V)."""
    nmos: NthPower
    pmos: NthPower
    Cm: float = 0.0
    Cd: float = 0.0
    vdd: float = 1.8
    name: str = ""


@dataclass
class PWL:
    """Piecewise-linear gate voltage Vs(t) of the output stage (same as ngspice PWL)."""
    t: np.ndarray
    v: np.ndarray

    def __call__(self, t):
        return np.interp(t, self.t, self.v)

    @classmethod
    def hold(cls, v):
        return cls(np.array([0.0, 1.0]), np.array([v, v]))

    @classmethod
    def ramp(cls, v0, v1, t0, tr):
        """Linear 0-100% ramp from v0 to v1 starting at t0 lasting tr."""
        return cls(np.array([0.0, t0, t0 + tr]), np.array([v0, v0, v1]))


@dataclass
class Result:
    t: np.ndarray               # (T,)
    v_near: np.ndarray          # (n,T)
    v_far: np.ndarray           # (n,T)
    vs: np.ndarray              # (n,T) driver gate voltages
    i_supply: np.ndarray        # (n,T) pMOS current drawn from vdd by each driver
    dt: float
    dx: float
    nseg: int
    courant_dt: float
    newton_iters_max: int
    v_all: np.ndarray = None    # (n, NX+1, T) if asked
    info: dict = field(default_factory=dict)


# --------------------------------------------------------------------------- compiled loop
_KERNEL_STATE = {"fn": {}, "tried": {}, "error": ""}


def _kernel(n=None):
    """The compiled loop of templates/fdtd_kernel.c (cc -O2 -shared -fPIC, no -march=native),
    built once into the run root; None (numpy loop only) if no C compiler works or
    HUSHWIRE_FDTD_KERNEL=numpy."""
    import ctypes
    import hashlib
    import os
    import subprocess
    import tempfile
    from ..fsio import run_root
    from ..spice.runner import template_path
    st = _KERNEL_STATE
    if os.environ.get("HUSHWIRE_FDTD_KERNEL", "") == "numpy":
        return None
    if n in st["tried"]:
        return st["fn"].get(n)
    st["tried"][n] = True
    try:
        src = template_path("fdtd", "fdtd_kernel.c")
        tag = hashlib.sha1(src.read_bytes()).hexdigest()[:12]
        d = run_root() / "fdtd-kernel"
        d.mkdir(parents=True, exist_ok=True)
        so = d / f"fdtd_kernel_{tag}_n{n or 'any'}.so"
        if not so.is_file():
            fd, tmp = tempfile.mkstemp(suffix=".so", dir=d)
            os.close(fd)
            cc = os.environ.get("CC", "cc")
            nfix = [f"-DNFIX={int(n)}"] if n else []
            p = subprocess.run([cc, "-O3", *nfix, "-shared", "-fPIC", "-o", tmp, str(src), "-lm"],
                               capture_output=True, text=True, timeout=120)
            if p.returncode != 0:
                os.unlink(tmp)
                raise OSError(p.stderr.strip().splitlines()[-1] if p.stderr.strip() else "cc failed")
            os.replace(tmp, so)
        lib = ctypes.CDLL(str(so))
        f = lib.fdtd_run
        dp = np.ctypeslib.ndpointer(np.float64, flags="C_CONTIGUOUS")
        ip = np.ctypeslib.ndpointer(np.int32, flags="C_CONTIGUOUS")
        ci, cd, cl = ctypes.c_int, ctypes.c_double, ctypes.c_long
        lp = np.ctypeslib.ndpointer(np.int64, flags="C_CONTIGUOUS")
        f.argtypes = [ci, ci, ci, dp, dp, dp, dp, dp, dp, ci, dp, dp, dp, dp, dp, dp, dp,
                      cl, cl, lp, cd, cd, cd, dp, cd, ci, dp, dp, dp, cl, cl, ip, ip]
        f.restype = ci
        st["fn"][n] = f
    except (OSError, subprocess.SubprocessError, AttributeError) as e:
        st["error"] = str(e)
        st["fn"][n] = None
    return st["fn"][n]


# --------------------------------------------------------------------------- helpers
def _stack(models):
    """One NthPower whose fields are (n,1) arrays over lines (the same equations, vectorised
    over lines x voltage grid)."""
    d = {k: np.array([getattr(m, k) for m in models], float)[:, None]
         for k in ("B", "n", "K", "m", "Vt", "lam", "W", "L")}
    return NthPower(type=models[0].type, **d)


def courant_dt(line, dx):
    """Largest stable dt = dX / v_max with v_max from the fastest mode of L C."""
    lam = np.linalg.eigvals(line.L @ line.C).real
    if np.any(lam <= 0):
        raise HushwireError("L C has a non-positive eigenvalue: L or C is not a physical matrix")
    v_max = 1.0 / np.sqrt(lam.min())
    return dx / v_max, v_max


def check_line(line):
    n = line.n
    if not (2 <= n <= MAX_LINES):
        raise HushwireError(f"line system has {n} lines: 2..{MAX_LINES} supported")
    for name, M in (("L", line.L), ("C", line.C)):
        if M.shape != (n, n):
            raise HushwireError(f"{name} is {M.shape}, expected ({n}, {n})")
        if not np.allclose(M, M.T, rtol=1e-9, atol=0):
            raise HushwireError(f"{name} matrix is not symmetric")
    if np.any(line.R < 0):
        raise HushwireError("R has a negative entry")


# --------------------------------------------------------------------------- solver
def simulate(line, length_m, nseg, drivers, inputs, loads, dt=None, t_stop=None,
             courant_frac=0.95, record_all=False, kernel="auto", _beyond_courant=False):
    """Run the FDTD. line: LineParams-like; drivers: list of Driver (one per line);
    inputs: list of PWL gate voltages; loads: far-end capacitances (F) per line.
    dt=None picks courant_frac x the Courant limit; a dt above the limit is refused."""
    line = line if isinstance(line, Line) else Line.of(line)
    check_line(line)
    n = line.n
    if length_m <= 0:
        raise HushwireError(f"line length {length_m} m must be positive")
    nseg = int(nseg)
    if nseg < 1:
        raise HushwireError(f"segments {nseg}: at least 1")
    if len(drivers) != n or len(inputs) != n:
        raise HushwireError(f"need {n} drivers and {n} inputs, got {len(drivers)} and {len(inputs)}")
    loads = np.broadcast_to(np.asarray(loads, float), (n,)).copy()
    if np.any(loads < 0):
        raise HushwireError("load capacitance must not be negative")
    if t_stop is None or t_stop <= 0:
        raise HushwireError("t_stop must be positive")

    dx = length_m / nseg
    dtc, v_max = courant_dt(line, dx)
    if courant_frac > 1 and not _beyond_courant:
        raise HushwireError(f"courant_frac {courant_frac:g} > 1: dt would exceed the Courant "
                            f"limit {dtc:.4g} s")
    if dt is None:
        dt = courant_frac * dtc
    elif dt > dtc:
        raise HushwireError(
            f"dt {dt:.4g} s exceeds the Courant limit {dtc:.4g} s (dX {dx:.4g} m / v {v_max:.4g} m/s)")
    nsteps = int(np.ceil(t_stop / dt))

    R = np.diag(line.R)
    L, C = line.L, line.C
    G = line.G if line.G is not None else np.zeros((n, n))
    inv = np.linalg.inv
    # current update, eq. (4)
    Bm = inv(L / dt + R / 2)
    P = Bm @ (L / dt - R / 2)
    Q = Bm / dx
    # interior voltage update, eq. (6)
    Ai = inv(C / dt + G / 2)
    Vi_a = Ai @ (C / dt - G / 2)
    Vi_b = Ai / dx
    # far end with load, eqs. (18)-(21)
    Cl = np.diag(loads)
    Mf = dx / 2 * (C / dt + G / 2) + Cl / dt
    Af = inv(Mf)
    Vf_a = Af @ (dx / 2 * (C / dt - G / 2) + Cl / dt)
    # near end with driver, eqs. (14)-(17)
    Cm = np.array([d.Cm for d in drivers], float)
    Cd = np.array([d.Cd for d in drivers], float)
    vdd = np.array([d.vdd for d in drivers], float)
    Mn = dx / 2 * (C / dt + G / 2) + np.diag(Cm + Cd) / dt
    Mn_b = dx / 2 * (C / dt - G / 2) + np.diag(Cm + Cd) / dt
    nm = _stack([d.nmos for d in drivers])
    pm = _stack([d.pmos for d in drivers])

    def idrv(vs, v):
        """Driver current into the line node: Ip - In (vs, v broadcast over lines)."""
        with np.errstate(invalid="ignore", divide="ignore"):
            ip = pm.ids(vdd[:, None] - vs, vdd[:, None] - v)
            inn = nm.ids(vs, v)
        return ip - inn, ip

    # Driver I(V) tables: NthPower.ids on a fine uniform V grid at the present gate voltages,
    # rebuilt whenever a gate voltage changes (only during input ramps). Between grid points
    # the current is linear (Newton then converges in a few steps); with a 2 mV grid the
    # interpolation error is ~1e-7 of the current (checked in tests against direct calls).
    vlo, vhi = -0.75 * vdd.max(), 1.75 * vdd.max()
    hgrid = TABLE_STEP
    ngrid = int(np.ceil((vhi - vlo) / hgrid)) + 1
    vgrid = vlo + hgrid * np.arange(ngrid)
    rows = np.arange(n)
    table = {"vs": None, "k0": 0}

    def tab(vs, around=None):
        """Table at gate voltages vs: the full grid, or (during input ramps, where it is rebuilt
        every step) only a window of +-TABLE_WINDOW around the node voltages `around`."""
        if around is None:
            if table.get("vs") is not None and table["k0"] == 0 and np.array_equal(vs, table["vs"]):
                return table
            lo, hi = 0, ngrid
        else:
            x = (np.asarray(around) - vlo) / hgrid
            w = int(TABLE_WINDOW / hgrid)
            lo = max(0, int(x.min()) - w)
            hi = min(ngrid, int(x.max()) + w + 2)
        i, ip = idrv(vs[:, None], vgrid[None, lo:hi])
        table.update(vs=vs.copy(), i=np.ascontiguousarray(i), ip=np.ascontiguousarray(ip),
                     k0=lo, width=hi - lo)
        return table

    def lookup(tb, v):
        """(I, dI/dV, Ip, dIp/dV, grid index) of each line's driver at node voltages v."""
        x = (v - vlo) / hgrid
        k = x.astype(np.intp)
        kk = k - tb["k0"]
        if kk.min() < 0 or kk.max() >= tb["width"] - 1:
            if k.min() < 0 or k.max() >= ngrid - 1:
                raise HushwireError(f"driver node voltage {v.min():.3g}..{v.max():.3g} V outside "
                                    f"the driver table {vlo:.3g}..{vhi:.3g} V: unstable run?")
            tb = tab(tb["vs"], around=v)          # window moved: rebuild around v
            kk = k - tb["k0"]
        f = x - k
        ti, tp = tb["i"], tb["ip"]
        i0 = ti[rows, kk]
        gi = (ti[rows, kk + 1] - i0) / hgrid
        p0 = tp[rows, kk]
        gp = (tp[rows, kk + 1] - p0) / hgrid
        dv = f * hgrid
        return i0 + gi * dv, gi, p0 + gp * dv, gp, k

    # gate waveforms on the time grid
    t = np.arange(nsteps + 1) * dt
    VS = np.vstack([np.asarray(f(t), float) for f in inputs])        # (n, T)

    # initial state: DC with each output at the value its gate implies
    V = np.empty((n, nseg + 1))
    v0 = np.where(VS[:, 0] > vdd / 2, 0.0, vdd)
    V[:] = v0[:, None]
    I = np.zeros((n, nseg))

    v_near = np.empty((n, nsteps + 1))
    v_far = np.empty((n, nsteps + 1))
    i_sup = np.empty((n, nsteps + 1))
    v_all = np.empty((n, nseg + 1, nsteps + 1)) if record_all else None
    v_near[:, 0] = V[:, 0]
    v_far[:, 0] = V[:, -1]
    i_drv_old, _, ip_old, _, _ = lookup(tab(VS[:, 0]), V[:, 0])
    i_sup[:, 0] = ip_old
    if record_all:
        v_all[:, :, 0] = V
    it_max = 0
    solve = np.linalg.solve
    lossless_c = not np.any(G)
    diag = np.diag_indices(n)
    gate_moves = np.r_[False, np.any(VS[:, 1:] != VS[:, :-1], axis=0)]
    dVS = np.zeros_like(VS)
    dVS[:, 1:] = (Cm[:, None] / dt) * (VS[:, 1:] - VS[:, :-1])
    tb = table
    mid = slice(1, -1)
    # index of the next step where a gate moves (for the compiled stretches)
    def first_at_or_after(mask):
        """For every step i, the first step >= i where mask holds (nsteps + 1 if none)."""
        idx = np.where(np.r_[mask, False, True][: nsteps + 2], np.arange(nsteps + 2), nsteps + 1)
        idx[-1] = nsteps + 1
        return np.minimum.accumulate(idx[::-1])[::-1]
    next_move = first_at_or_after(gate_moves)
    next_still = first_at_or_after(~gate_moves)
    kern = _kernel(n) if kernel in ("auto", "c") else None
    if kernel == "c" and kern is None:
        raise HushwireError(f"compiled FDTD kernel not available: {_KERNEL_STATE['error']}")
    P, Q, Vi_b, Vi_a, Vf_a, Af, Mn, Mn_b = (np.ascontiguousarray(x, float) for x in
                                            (P, Q, Vi_b, Vi_a, Vf_a, Af, Mn, Mn_b))
    i_drv_old = np.ascontiguousarray(i_drv_old, float)

    s = 0
    use_c = kern is not None and not record_all
    while s < nsteps:
        s += 1
        if use_c:
            if not gate_moves[s]:
                # constant gates until the next move: one full table for the whole stretch
                e = int(next_move[s])
                tb = tab(VS[:, s])
                ti, tp, tstride, width = tb["i"], tb["ip"], 0, ngrid
                k0 = np.zeros(n, np.int64)
            else:
                # gates moving: a table per step, on a window around the present node voltages
                e = int(min(next_still[s], s + C_BATCH))
                # (per line: its own window of the global grid)
                w = int(C_WINDOW / hgrid)
                width = min(2 * w + 2, ngrid)
                k0 = np.clip(((V[:, 0] - vlo) / hgrid).astype(np.int64) - w, 0, ngrid - width)
                vs_b = VS[:, s:e].T[:, :, None]
                ib, ipb = idrv(vs_b, vgrid[k0[:, None] + np.arange(width)][None])
                ti, tp, tstride = np.ascontiguousarray(ib), np.ascontiguousarray(ipb), n * width
            m = e - s
            it_c = np.zeros(1, np.int32)
            fail = np.zeros(1, np.int32)
            VT, IT = np.ascontiguousarray(V.T), np.ascontiguousarray(I.T)
            rc = kern(n, nseg, m, VT, IT, P, Q, Vi_b, Vi_a, int(lossless_c), Vf_a, Af, Mn, Mn_b,
                      i_drv_old, ti, tp, tstride, width, k0, vlo, hgrid, C_MARGIN / hgrid, dVS,
                      NEWTON_TOL, NEWTON_MAX, v_near, v_far, i_sup, nsteps + 1, s, it_c, fail)
            V[:] = VT.T
            I = np.ascontiguousarray(IT.T)
            it_max = max(it_max, int(it_c[0]))
            fs = int(fail[0])
            if rc == 1 and tstride and fs > 0:
                s = s + fs - 1            # window left: steps before fs are done; rebuild
                continue
            if rc:
                ts = t[s + fs]
                raise HushwireError({
                    1: f"driver node voltage outside the driver table at t={ts:.4g} s: unstable run?",
                    2: f"driver node Newton did not converge at t={ts:.4g} s",
                    3: f"singular driver Jacobian at t={ts:.4g} s",
                    4: f"FDTD diverged at t={ts:.4g} s (dt {dt:.4g} s, Courant limit {dtc:.4g} s)",
                    5: f"driver node left its table window within one step at t={ts:.4g} s"}[rc])
            s = e - 1
            continue
        Vold0 = V[:, 0].copy()
        # interior nodes, eq. (6)
        if nseg > 1:
            dI = I[:, 1:] - I[:, :-1]
            if lossless_c:
                V[:, mid] -= Vi_b @ dI
            else:
                V[:, mid] = Vi_a @ V[:, mid] - Vi_b @ dI
        # far end, eq. (21)
        V[:, -1] = Vf_a @ V[:, -1] + Af @ I[:, -1]
        # near end, eq. (17): Newton on  Mn v - 1/2 Idrv(vs, v) - rhs = 0
        if gate_moves[s]:
            tb = tab(VS[:, s], around=Vold0)
        rhs = Mn_b @ Vold0 + dVS[:, s] + 0.5 * i_drv_old - I[:, 0]
        v = Vold0
        i_v, g, ip_v, gp, k = lookup(tb, v)
        for it in range(NEWTON_MAX):
            J = Mn.copy()
            J[diag] -= 0.5 * g
            dv = solve(J, Mn @ v - 0.5 * i_v - rhs)
            v = v - dv
            i_n, g_n, ip_n, gp_n, k_n = lookup(tb, v)
            # the table is linear between grid points: same segment for every line = exact
            if np.array_equal(k_n, k) or np.abs(dv).max() < NEWTON_TOL:
                i_v, ip_v = i_n, ip_n
                break
            i_v, g, ip_v, gp, k = i_n, g_n, ip_n, gp_n, k_n
        else:
            raise HushwireError(f"driver node Newton did not converge at t={t[s]:.4g} s")
        if it + 1 > it_max:
            it_max = it + 1
        V[:, 0] = v
        i_drv_old = i_v
        # currents, eq. (4)
        I = P @ I - Q @ (V[:, 1:] - V[:, :-1])
        v_near[:, s] = v
        v_far[:, s] = V[:, -1]
        i_sup[:, s] = ip_v
        if record_all:
            v_all[:, :, s] = V
    if not np.all(np.isfinite(v_far)):
        raise HushwireError(f"FDTD diverged (dt {dt:.4g} s, Courant limit {dtc:.4g} s)")

    return Result(t=t, v_near=v_near, v_far=v_far, vs=VS, i_supply=i_sup, dt=dt, dx=dx,
                  nseg=nseg, courant_dt=dtc, newton_iters_max=it_max, v_all=v_all,
                  info={"v_max": v_max, "length_m": length_m,
                        "kernel": "c+numpy" if (kern is not None and not record_all) else "numpy"})
