"""The proof that a system is chaotic, and the figures that go with it.

Part 1 rebuilds the map by event integration and judges continuity at X_sep and
the condition of Li and Yorke on it. Part 2 holds X_sep and X_max of (10.3.23)
and (10.3.24) to the integrated map.
"""

from dataclasses import dataclass, field

from skyspiral import lyapunov
from skyspiral.returnmap import FREE_RUN_START, MapError, ReturnMap, SpiralMap, continuous

# X_sep and X_max of the formulas against the integrated map, relative
FORMULA_TOLERANCE = 1e-6

# seed counts of the map bench in short and full form
BENCH_SEEDS = (24, 40)


@dataclass
class Proof:
    system: object
    x_sep_formula: float = None
    x_max_formula: float = None
    found_break: object = None
    gap: float = None
    kink: object = None
    li_yorke: object = None
    free_run: object = None
    lyapunov: float = None
    lyapunov_points: dict = field(default_factory=dict)
    grid_jump: float = None
    failures: list = field(default_factory=list)

    @property
    def x_sep_agrees(self):
        return abs(self.found_break.p_sep / self.x_sep_formula - 1) <= FORMULA_TOLERANCE

    @property
    def x_max_agrees(self):
        return abs(self.found_break.left / self.x_max_formula - 1) <= FORMULA_TOLERANCE

    @property
    def continuous(self):
        return (self.found_break is not None and self.gap is not None
                and continuous(self.found_break, self.gap))

    @property
    def chaotic(self):
        """Continuity, a point of (10.3.19) and a positive exponent, with no step failed."""
        return (not self.failures and self.continuous and self.li_yorke is not None and self.li_yorke.holds
                and self.x_sep_agrees and self.x_max_agrees and self.lyapunov > 0)


STEPS = ("break", "gap", "kink", "li_yorke", "free_run", "lyapunov", "points", "grid")


def prove(system, progress=None):
    """Every figure of the proof; a step that fails is named in failures and the rest still run."""
    integrated = ReturnMap(system)
    spirals = SpiralMap(system)
    proof = Proof(system=integrated.system,
                  x_sep_formula=integrated.x_sep_formula(),
                  x_max_formula=integrated.x_max_formula())

    def step(name, work):
        try:
            work()
        except (MapError, lyapunov.LyapunovError) as error:
            proof.failures.append(f"{name}: {error}")
        if progress:
            progress.update(1)

    def find_break():
        proof.found_break = integrated.break_point()

    def find_gap():
        proof.gap = integrated.continuity_gap()

    def find_kink():
        proof.kink = integrated.kink(proof.found_break)

    def find_li_yorke():
        proof.li_yorke = integrated.li_yorke()

    def run_free():
        proof.free_run = spirals.free_run()

    def find_exponent():
        proof.lyapunov = lyapunov.exponent(spirals, FREE_RUN_START)

    def find_points_exponents():
        found = proof.found_break
        for count in BENCH_SEEDS:
            seeds = spirals.seeds(count, found)
            fitted = lyapunov.PointsMap(seeds, spirals.sample(seeds), found.p_sep, found.left, found.right)
            proof.lyapunov_points[count] = lyapunov.exponent(fitted, FREE_RUN_START,
                                                             derivative=fitted.derivative)

    def find_grid_jump():
        proof.grid_jump = integrated.grid_jump()

    work = {"break": find_break, "gap": find_gap, "kink": find_kink, "li_yorke": find_li_yorke,
            "free_run": run_free, "lyapunov": find_exponent, "points": find_points_exponents,
            "grid": find_grid_jump}
    for name in STEPS:
        if name in ("kink", "points") and proof.found_break is None:
            proof.failures.append(f"{name}: no break to start from")
            continue
        step(name, work[name])
    return proof
