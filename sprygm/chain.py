"""The paper's design chain: the gain cell's product form."""
import numpy as np
from scipy.optimize import least_squares

from . import measure


class ChainError(ValueError):
    """Fit input is missing, garbled, or gives no answer."""


def _grid(i1, ic, iom):
    arrays = [np.asarray(v, dtype=float).ravel() for v in (i1, ic, iom)]
    if len({len(a) for a in arrays}) != 1:
        raise ChainError(f"I1, Ic and Iom differ in length: {[len(a) for a in arrays]}")
    if len(arrays[0]) < 4:
        raise ChainError(f"{len(arrays[0])} points cannot fix a bilinear fit")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ChainError("a fit input holds a value that is not finite")
    if len(np.unique(arrays[0])) < 2 or len(np.unique(arrays[1])) < 2:
        raise ChainError("I1 and Ic must each take two values or more")
    return arrays


def fit_bilinear(i1, ic, iom) -> dict:
    """Least-squares Iom = c0 + c1 I1 + c2 Ic + c3 I1 Ic; residual is the largest |error|."""
    i1, ic, iom = _grid(i1, ic, iom)
    try:
        coef, error = measure.bilinear_fit(i1, ic, iom)
    except measure.MeasureError as failure:
        raise ChainError(str(failure)) from None
    return {"c0": coef[0], "c1": coef[1], "c2": coef[2], "c3": coef[3],
            "residual": float(np.max(np.abs(error))), "worst": int(np.argmax(np.abs(error)))}


def fit_product(i1, ic, iom) -> dict:
    """Nonlinear least-squares Iom = a (I1 + x)(Ic + y), started from the bilinear fit.

    A product form is the bilinear form with c0 c3 = c1 c2, so the bilinear fit's c3, c2/c3 and c1/c3
    start the search.
    """
    i1, ic, iom = _grid(i1, ic, iom)
    start = fit_bilinear(i1, ic, iom)
    if start["c3"] == 0:
        raise ChainError("the bilinear fit has no I1 Ic term: no product form to fit")
    guess = [start["c3"], start["c2"] / start["c3"], start["c1"] / start["c3"]]
    scale = max(np.max(np.abs(iom)), 1e-30)

    def error(p):
        return (p[0] * (i1 + p[1]) * (ic + p[2]) - iom) / scale

    found = least_squares(error, guess, method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not found.success:
        raise ChainError(f"product fit did not converge: {found.message}")
    a, x, y = found.x
    residual = np.abs(a * (i1 + x) * (ic + y) - iom)
    return {"a": float(a), "x": float(x), "y": float(y),
            "residual": float(np.max(residual)), "rms": float(np.sqrt(np.mean(residual ** 2)))}


# ---- the alpha6 line (paper, section 3, equations 5 to 11 and Tables 1 and 2) ----

# Table 2: alpha6 for m in kg, printed to three decimals
TABLE2_M = (0.1, 0.3, 0.5, 0.7, 0.9, 1.0)
TABLE2_ALPHA6 = (0.222, 0.519, 0.815, 1.111, 1.407, 1.556)
TABLE2_UNIT = 0.001
# equation 10: alpha6 = 1.4816 m + 0.074, printed to 4 and 3 decimals
LINE_SLOPE, LINE_SLOPE_UNIT = 1.4816, 0.0001
LINE_INTERCEPT, LINE_INTERCEPT_UNIT = 0.074, 0.001
# the load cell and the filter (section 3): c, k, m0 and the clock period T; the denominator of
# equation 3 sets equations 8 and 9
DAMPING, SPRING, M0, PERIOD = 3.5, 2700.0, 0.1, 1e-2
POLE_SUM, POLE_PRODUCT = 87.5, 0.0004
# the block: Io = 2.5 uA at m = 1 kg, so the law's Io Iin coefficient is the slope over 2.5 uA
IO_PER_KG = 2.5


def _points(m, alpha6):
    m, alpha6 = (np.asarray(v, dtype=float).ravel() for v in (m, alpha6))
    if len(m) != len(alpha6):
        raise ChainError(f"{len(m)} masses against {len(alpha6)} alpha6 values")
    if len(m) < 2 or len(np.unique(m)) < 2:
        raise ChainError("a line needs two masses or more")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(alpha6))):
        raise ChainError("a Table 2 value is not finite")
    return m, alpha6


def fit_line(m=TABLE2_M, alpha6=TABLE2_ALPHA6) -> dict:
    """Least-squares alpha6 = slope m + intercept over the points."""
    m, alpha6 = _points(m, alpha6)
    basis = np.column_stack([m, np.ones_like(m)])
    (slope, intercept), *_ = np.linalg.lstsq(basis, alpha6, rcond=None)
    return {"slope": float(slope), "intercept": float(intercept),
            "residual": float(np.max(np.abs(alpha6 - basis @ [slope, intercept])))}


def tolerance(m) -> np.ndarray:
    """How far a printed point may lie from the printed line by rounding alone: half the table's
    unit, plus half the slope's unit times m, plus half the intercept's unit."""
    return TABLE2_UNIT / 2 + LINE_SLOPE_UNIT / 2 * np.abs(np.asarray(m, dtype=float)) + LINE_INTERCEPT_UNIT / 2


def check_points(m=TABLE2_M, alpha6=TABLE2_ALPHA6, slope=LINE_SLOPE, intercept=LINE_INTERCEPT) -> list:
    """Each point's distance from the line against its rounding tolerance: [(m, alpha6, line,
    deviation, tolerance)]; raises ChainError naming the worst point past its tolerance."""
    m, alpha6 = _points(m, alpha6)
    line = slope * m + intercept
    rows = [(float(a), float(b), float(c), float(b - c), float(t))
            for a, b, c, t in zip(m, alpha6, line, tolerance(m))]
    past = [r for r in rows if abs(r[3]) > r[4]]
    if past:
        worst = max(past, key=lambda r: abs(r[3]) / r[4])
        raise ChainError(f"Table 2's point m = {worst[0]:g} kg lies {worst[3]:+.5f} from the line "
                         f"{slope:g} m + {intercept:g}, past its rounding tolerance {worst[4]:.5f}")
    return rows


def paper_equations(period=PERIOD) -> dict:
    """What equations 5 to 9 imply, beside what Table 2 implies.

    Equation 5: (4 alpha6 + 2 alpha5 - alpha1 alpha3) / D = m + m0, so alpha6 = D (m + m0) / 4 +
    (alpha1 alpha3 - 2 alpha5) / 4. Equations 6 to 9: alpha5 = c T D / 4, alpha1 alpha3 = k T^2 D / 4,
    alpha4 = 87.5 T D / 4, alpha2 alpha3 = 0.0004 T^2 D / 4; with D = 2 alpha4 - alpha2 alpha3 + 4,
    equations 8 and 9 fix D = 4 / (1 - 87.5 T / 2 + 0.0004 T^2 / 4).
    """
    def at(d):
        a5 = DAMPING * period * d / 4
        a13 = SPRING * period ** 2 * d / 4
        a4 = POLE_SUM * period * d / 4
        a23 = POLE_PRODUCT * period ** 2 * d / 4
        return {"D": d, "alpha4": a4, "alpha5": a5, "alpha1_alpha3": a13, "alpha2_alpha3": a23,
                "slope": d / 4, "intercept_with_m0": (d * M0 + a13 - 2 * a5) / 4,
                "intercept_without_m0": (a13 - 2 * a5) / 4, "D_from_alpha4": 2 * a4 - a23 + 4}
    d_eq = 4 / (1 - POLE_SUM * period / 2 + POLE_PRODUCT * period ** 2 / 4)
    return {"equations": at(d_eq), "table2": at(4 * LINE_SLOPE)}


def law() -> dict:
    """The block's target law from equation 10 with Io = 2.5 uA at 1 kg: (c3 Io + c1) Iin."""
    return {"c3": LINE_SLOPE / IO_PER_KG, "c1": LINE_INTERCEPT}


def alpha6_report() -> str:
    """The alpha6 line recomputed from Table 2, its points, and equations 5 to 9 beside it."""
    f = fit_line()
    rows = check_points()
    eq = paper_equations()
    e, t = eq["equations"], eq["table2"]
    out = ["## The alpha6 line from Table 2", "",
           "Least squares over Table 2's six points against equation 10:", "",
           "| | recomputed | paper | difference |", "|---|---|---|---|",
           f"| slope (1/kg) | {f['slope']:.5f} | {LINE_SLOPE} | {100 * (f['slope'] / LINE_SLOPE - 1):+.3f} % |",
           f"| intercept | {f['intercept']:.5f} | {LINE_INTERCEPT} | {100 * (f['intercept'] / LINE_INTERCEPT - 1):+.3f} % |",
           "", f"The recomputed line's largest residual is {f['residual']:.5f}. Each printed point against the "
           "printed line, with the tolerance that rounding alone allows (half the table's unit of 0.001, "
           "half the slope's unit of 0.0001 times m, half the intercept's unit of 0.001):", "",
           "| m (kg) | alpha6, Table 2 | 1.4816 m + 0.074 | deviation | tolerance |", "|---|---|---|---|---|"]
    out += [f"| {m:g} | {a:.3f} | {line:.5f} | {d:+.5f} | {tol:.5f} |" for m, a, line, d, tol in rows]
    worst = max(rows, key=lambda r: abs(r[3]))
    past_half = [r for r in rows if abs(r[3]) > TABLE2_UNIT / 2]
    out += ["", "Every point lies within its tolerance (check_points refuses the table otherwise). " +
            (f"The point m = {worst[0]:g} kg lies {abs(worst[3]):.5f} from the line, past the table's half unit "
             "alone, so the tolerance needs the line's rounding too." if past_half else
             "Every point lies within the table's half unit alone."), "",
            f"With Io = {IO_PER_KG:g} uA at m = 1 kg the block's law is Ialpha6 = ({law()['c3']:.5f} Io + "
            f"{law()['c1']:g}) Iin, Io and Iin in uA.", "",
            "## Equations 5 to 9 and Table 1", "",
            f"With c = {DAMPING:g}, k = {SPRING:g}, m0 = {M0:g} kg and T = {PERIOD:g} s, and with D taken "
            "two ways: from equations 8 and 9 with D = 2 alpha4 - alpha2 alpha3 + 4, and from Table 2's "
            "slope (D = 4 x 1.4816):", "",
            "| | equations 8 and 9 | Table 2's slope |", "|---|---|---|",
            f"| D | {e['D']:.4f} | {t['D']:.4f} |",
            f"| slope D / 4 (1/kg) | {e['slope']:.4f} | {t['slope']:.4f} |",
            f"| alpha4 = 87.5 T D / 4 | {e['alpha4']:.4f} | {t['alpha4']:.4f} |",
            f"| 2 alpha4 - alpha2 alpha3 + 4 | {e['D_from_alpha4']:.4f} | {t['D_from_alpha4']:.4f} |",
            f"| alpha5 = c T D / 4 | {e['alpha5']:.4f} | {t['alpha5']:.4f} |",
            f"| alpha1 alpha3 = k T^2 D / 4 | {e['alpha1_alpha3']:.4f} | {t['alpha1_alpha3']:.4f} |",
            f"| alpha2 alpha3 = 0.0004 T^2 D / 4 | {e['alpha2_alpha3']:.3g} | {t['alpha2_alpha3']:.3g} |",
            f"| intercept with m0, (D m0 + alpha1 alpha3 - 2 alpha5) / 4 | {e['intercept_with_m0']:.4f} | {t['intercept_with_m0']:.4f} |",
            f"| intercept without m0, (alpha1 alpha3 - 2 alpha5) / 4 | {e['intercept_without_m0']:.4f} | {t['intercept_without_m0']:.4f} |",
            "", "Where they agree and where they do not:", "",
            f"- Equations 8 and 9 give D = {e['D']:.4f} and a slope of {e['slope']:.4f} per kg, "
            f"{100 * (e['slope'] / LINE_SLOPE - 1):+.0f} % from Table 2's 1.4816. They do not agree with Table 2.",
            f"- Table 2's slope needs D = {t['D']:.4f}. At that D, alpha5 = {t['alpha5']:.4f} agrees with "
            f"Table 1's 0.0519, and alpha1 alpha3 = {t['alpha1_alpha3']:.4f} equals Table 1's 0.4 (the table "
            "as it reads in the reference text gives four labels, alpha2 to alpha5, and three values, so which "
            f"alpha the 0.4 belongs to is not stated there). Table 1's 1.4 is neither alpha4 from equation 8 "
            f"({t['alpha4']:.4f} at this D) nor the alpha4 that D = 2 alpha4 - alpha2 alpha3 + 4 needs "
            f"({(t['D'] - 4 + t['alpha2_alpha3']) / 2:.4f}).",
            f"- Table 2's intercept, {LINE_INTERCEPT:g}, is (alpha1 alpha3 - 2 alpha5) / 4 = "
            f"{t['intercept_without_m0']:.4f}: equation 5 with m0 left out. With m0 = {M0:g} kg every alpha6 "
            f"would be {t['D'] * M0 / 4:.5f} higher (intercept {t['intercept_with_m0']:.4f}). The two do not agree.",
            "- The block's law follows Table 2 and equation 10, as the specification states it; the "
            "disagreements above change the filter's coefficients, not the multiplier's law."]
    return "\n".join(out) + "\n"


def report(rec: dict, fit: dict) -> str:
    """The design chain report: the alpha6 line and the mapping solved from the fit."""
    from . import mapping
    result = mapping.solve(rec, fit)
    return "\n".join([
        "# Design chain", "",
        "Generated by `python -m sprygm.chain` (make chain) from the sizing record (design/qsmult.sizing.toml) and "
        "the gain cell's fit (design/gaincell.fit.toml, made by make fit); do not edit. The paper is *Adaptive "
        "sensor response correction using analog filter compatible with digital technology* (Jafaripanah, "
        "Al-Hashimi, White); its design chain is section 3.1 with equations 5 to 16 and Tables 1 and 2.", "",
        alpha6_report(), mapping.markdown(result, mapping.output_mirror(result, rec), rec)])


def main(argv=None):
    """Writes the design chain's report: the alpha6 line and the mapping from the committed fit."""
    import argparse
    import sys
    from pathlib import Path
    from . import mapping, sizing
    p = argparse.ArgumentParser(prog="python -m sprygm.chain")
    p.add_argument("--out", type=Path, default=Path(__file__).resolve().parent.parent / "docs" / "design-chain.md")
    args = p.parse_args(argv)
    try:
        text = report(sizing.load(), mapping.read_fit(mapping.FIT))
    except (ChainError, mapping.MappingError, sizing.SizingError) as error:
        print(f"chain: FAIL: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
