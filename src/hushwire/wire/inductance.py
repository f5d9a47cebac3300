"""Per-unit-length inductance of n parallel rectangular bars from closed-form partial inductances.

Formulas (SI units, mu0 = 4 pi 1e-7 H/m, bar length l, width w, thickness t):

* SELF partial inductance of a rectangular bar (Ruehli 1972, Grover's bar formula):
      Lp = (mu0 l / 2 pi) [ ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l ]
* MUTUAL partial inductance of two parallel filaments of equal length l, centre distance d (Grover):
      Mp(d) = (mu0 l / 2 pi) [ ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l ]

Return path: an ideal ground plane at the substrate surface (z = 0), taken by images: a line at
height h (centre of the bar above the plane) has an image at -h carrying the return current, so the
loop inductance per unit length is
      L_ii = [Lp_self - Mp(2 h_i)] / l ,     L_ij = [Mp(d_ij) - Mp(sqrt(d_ij^2 + (h_i + h_j)^2))] / l.
Partial inductances grow like l ln l; the loop values converge as l grows. l is the reference length
(stated in the output). Grounded shield lines are not made into extra return paths (the plane carries
all return current); that is conservative (larger mutual L) for shielded buses.
"""
import math

import numpy as np

from ..errors import HushwireError

MU0 = 4e-7 * math.pi

FORMULAS = {
    "self_partial": "Ruehli/Grover rectangular bar: Lp = mu0*l/(2*pi)*[ln(2*l/(w+t)) + 1/2 + 0.2235*(w+t)/l]",
    "mutual_partial": "Grover parallel filaments: Mp(d) = mu0*l/(2*pi)*[ln(l/d + sqrt(1+l^2/d^2)) - sqrt(1+d^2/l^2) + d/l]",
    "loop": "return in an ideal ground plane at the substrate surface (images): "
            "L_ii = (Lp_self - Mp(2h))/l, L_ij = (Mp(d_ij) - Mp(sqrt(d_ij^2+(h_i+h_j)^2)))/l",
}


def self_partial(l, w, t):
    """Partial self inductance (H) of a rectangular bar, all lengths in metres."""
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def mutual_partial(l, d):
    """Partial mutual inductance (H) of two parallel filaments of length l at distance d (metres)."""
    r = l / d
    return MU0 * l / (2 * math.pi) * (math.log(r + math.sqrt(1 + r * r)) - math.sqrt(1 + 1 / (r * r)) + 1 / r)


def line_inductance(x_m, w_m, t_m, h_m, l_ref_m):
    """Loop L matrix (H/m) and partial Lp matrix (H/m at l_ref) of bars centred at x_m (lateral),
    width w_m, thickness t_m, centre height h_m above the return plane."""
    x = np.asarray(x_m, float)
    n = len(x)
    w = np.broadcast_to(np.asarray(w_m, float), (n,))
    h = np.broadcast_to(np.asarray(h_m, float), (n,))
    l = float(l_ref_m)
    Lp = np.zeros((n, n))
    L = np.zeros((n, n))
    for i in range(n):
        for j in range(n):
            if i == j:
                Lp[i, i] = self_partial(l, w[i], t_m)
                L[i, i] = Lp[i, i] - mutual_partial(l, 2 * h[i])
            else:
                d = abs(x[i] - x[j])
                Lp[i, j] = mutual_partial(l, d)
                L[i, j] = Lp[i, j] - mutual_partial(l, math.hypot(d, h[i] + h[j]))
    return L / l, Lp / l


def check_spd(L, name="L"):
    """Problems with a per-length inductance matrix: symmetry and positive definiteness."""
    L = np.asarray(L, float)
    probs = []
    if not np.allclose(L, L.T, rtol=1e-9, atol=0):
        probs.append(f"{name} is not symmetric")
    try:
        np.linalg.cholesky(0.5 * (L + L.T))
    except np.linalg.LinAlgError:
        ev = np.linalg.eigvalsh(0.5 * (L + L.T))
        probs.append(f"{name} is not positive definite (smallest eigenvalue {ev[0]:.3e})")
    return probs


def assert_spd(L, name="L"):
    p = check_spd(L, name)
    if p:
        raise HushwireError("; ".join(p))
