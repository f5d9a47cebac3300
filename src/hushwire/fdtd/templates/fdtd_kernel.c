/* hushwire FDTD inner loop (compiled form of the numpy loop in solver.py).
 *
 * Same scheme and the same arithmetic as the numpy loop in solver.py (which stays the
 * reference and handles the steps where a gate moves): leap-frog eqs (4) and (6), far end with
 * load eq (21), near end eq (17) solved by Newton on the node equation with the driver
 * current I(V) = Ip - In linear between the grid points of a table sampled from
 * hushwire.device.nthpower.NthPower.ids. Built with plain -O3 (no -march=native).
 *
 * Arrays are row-major: V (nseg+1, n) and I (nseg, n) node-major (transposes of the numpy
 * loop's arrays, so a node's n line values are contiguous), matrices (n, n); driver tables
 * (steps, n, width), line l on the global grid vlo + h*(k0[l] + j), one table per step (tstride =
 * n*width) or one for all steps (tstride = 0); dvs (n, stride) the Cm dVs/dt term; outputs
 * (n, stride) written at columns col0 .. col0+nsteps-1.
 * Returns 0 ok, 1 a node voltage is within `margin` grid points of its table window at the
 * start of a step (state untouched for that step: rebuild the window and call again),
 * 2 Newton did not converge, 3 singular Jacobian, 4 non-finite voltage, 5 window left inside
 * a step.
 */
#include <math.h>
#include <string.h>

#define NMAX 8

static inline void matvec(int n, const double *M, const double *x, double *y)
{
    for (int i = 0; i < n; i++) {
        double s = 0.0;
        for (int j = 0; j < n; j++) s += M[i * n + j] * x[j];
        y[i] = s;
    }
}

/* solve A x = b (n <= NMAX) by Gaussian elimination with partial pivoting; A, b destroyed */
static inline int gsolve(int n, double *A, double *b, double *x)
{
    for (int c = 0; c < n; c++) {
        int p = c;
        double best = fabs(A[c * n + c]);
        for (int r = c + 1; r < n; r++)
            if (fabs(A[r * n + c]) > best) { best = fabs(A[r * n + c]); p = r; }
        if (best == 0.0) return 3;
        if (p != c) {
            for (int j = 0; j < n; j++) { double t = A[c * n + j]; A[c * n + j] = A[p * n + j]; A[p * n + j] = t; }
            double t = b[c]; b[c] = b[p]; b[p] = t;
        }
        for (int r = c + 1; r < n; r++) {
            double f = A[r * n + c] / A[c * n + c];
            if (f == 0.0) continue;
            for (int j = c; j < n; j++) A[r * n + j] -= f * A[c * n + j];
            b[r] -= f * b[c];
        }
    }
    for (int r = n - 1; r >= 0; r--) {
        double s = b[r];
        for (int j = r + 1; j < n; j++) s -= A[r * n + j] * x[j];
        x[r] = s / A[r * n + r];
    }
    return 0;
}

static inline int lookup(int n, const double *v, const double *ti, const double *tp, double vlo,
                  double h, const long *k0, long width, double *iv, double *g, double *ip, long *k)
{
    for (int l = 0; l < n; l++) {
        double x = (v[l] - vlo) / h;
        if (!(x >= 0.0)) return 1;
        long kg = (long)x;
        long kk = kg - k0[l];
        if (kk < 0 || kk >= width - 1) return 1;
        double f = x - (double)kg;
        const double *a = ti + (long)l * width, *b = tp + (long)l * width;
        double gi = (a[kk + 1] - a[kk]) / h, gp = (b[kk + 1] - b[kk]) / h;
        iv[l] = a[kk] + gi * (f * h);
        ip[l] = b[kk] + gp * (f * h);
        g[l] = gi;
        k[l] = kg;
    }
    return 0;
}

int fdtd_run(int n_in, int nseg, int nsteps, double *V, double *I,
             const double *P, const double *Q, const double *Vib, const double *Via,
             int lossless, const double *Vfa, const double *Af, const double *Mn,
             const double *Mnb, double *idrv_old, const double *ti_all, const double *tp_all,
             long tstride, long width, const long *k0, double vlo, double h, double margin,
             const double *dvs, double tol, int newton_max,
             double *out_near, double *out_far, double *out_isup, long stride, long col0,
             int *it_max, int *fail_step)
{
    double a[NMAX], b[NMAX], c[NMAX], v0[NMAX], rhs[NMAX], v[NMAX], iv[NMAX], g[NMAX], ip[NMAX];
    double iv2[NMAX], g2[NMAX], ip2[NMAX], J[NMAX * NMAX], f[NMAX], dv[NMAX], col[NMAX];
    long k[NMAX], k2[NMAX];
#ifdef NFIX
    const int n = NFIX;       /* built once per line count: loops over lines unroll */
    if (n_in != NFIX) return 3;
#else
    const int n = n_in;
    if (n > NMAX) return 3;
#endif
    for (int s = 0; s < nsteps; s++) {
        const double *ti = ti_all + (long)s * tstride, *tp = tp_all + (long)s * tstride;
        for (int l = 0; l < n; l++) {
            v0[l] = V[l];
            double x = (v0[l] - vlo) / h - (double)k0[l];
            if (!(x >= margin) || x >= (double)(width - 1) - margin) { *fail_step = s; return 1; }
        }
        /* interior nodes, eq. (6) */
        for (int x = 1; x < nseg; x++) {
            for (int l = 0; l < n; l++) a[l] = I[x * n + l] - I[(x - 1) * n + l];
            matvec(n, Vib, a, b);
            if (lossless) {
                for (int l = 0; l < n; l++) V[x * n + l] -= b[l];
            } else {
                for (int l = 0; l < n; l++) col[l] = V[x * n + l];
                matvec(n, Via, col, c);
                for (int l = 0; l < n; l++) V[x * n + l] = c[l] - b[l];
            }
        }
        /* far end, eq. (21) */
        for (int l = 0; l < n; l++) { col[l] = V[nseg * n + l]; a[l] = I[(nseg - 1) * n + l]; }
        matvec(n, Vfa, col, b);
        matvec(n, Af, a, c);
        for (int l = 0; l < n; l++) V[nseg * n + l] = b[l] + c[l];
        /* near end, eq. (17): Newton on Mn v - Idrv(v)/2 - rhs = 0 */
        matvec(n, Mnb, v0, rhs);
        for (int l = 0; l < n; l++) rhs[l] += dvs[l * stride + col0 + s] + 0.5 * idrv_old[l] - I[l];
        memcpy(v, v0, sizeof(double) * n);
        if (lookup(n, v, ti, tp, vlo, h, k0, width, iv, g, ip, k)) { *fail_step = s; return 5; }
        int it, done = 0;
        for (it = 0; it < newton_max; it++) {
            matvec(n, Mn, v, f);
            for (int l = 0; l < n; l++) f[l] -= 0.5 * iv[l] + rhs[l];
            memcpy(J, Mn, sizeof(double) * n * n);
            for (int l = 0; l < n; l++) J[l * n + l] -= 0.5 * g[l];
            if (gsolve(n, J, f, dv)) { *fail_step = s; return 3; }
            double mx = 0.0;
            for (int l = 0; l < n; l++) { v[l] -= dv[l]; if (fabs(dv[l]) > mx) mx = fabs(dv[l]); }
            if (lookup(n, v, ti, tp, vlo, h, k0, width, iv2, g2, ip2, k2)) { *fail_step = s; return 5; }
            int same = 1;
            for (int l = 0; l < n; l++) if (k2[l] != k[l]) { same = 0; break; }
            memcpy(iv, iv2, sizeof(double) * n);
            memcpy(ip, ip2, sizeof(double) * n);
            memcpy(g, g2, sizeof(double) * n);
            memcpy(k, k2, sizeof(long) * n);
            if (same || mx < tol) { done = 1; break; }
        }
        if (!done) { *fail_step = s; return 2; }
        if (it + 1 > *it_max) *it_max = it + 1;
        for (int l = 0; l < n; l++) { V[l] = v[l]; idrv_old[l] = iv[l]; }
        /* currents, eq. (4) */
        for (int x = 0; x < nseg; x++) {
            for (int l = 0; l < n; l++) { col[l] = I[x * n + l]; a[l] = V[(x + 1) * n + l] - V[x * n + l]; }
            matvec(n, P, col, b);
            matvec(n, Q, a, c);
            for (int l = 0; l < n; l++) I[x * n + l] = b[l] - c[l];
        }
        for (int l = 0; l < n; l++) {
            out_near[l * stride + col0 + s] = v[l];
            out_far[l * stride + col0 + s] = V[nseg * n + l];
            out_isup[l * stride + col0 + s] = ip[l];
            if (!isfinite(V[nseg * n + l])) { *fail_step = s; return 4; }
        }
    }
    return 0;
}
