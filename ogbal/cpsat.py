# ------------------------------------------------------------------------
# cpsat.py   One-worker CP-SAT runs with fixed seed
# ------------------------------------------------------------------------

from ortools.sat.python import cp_model

SEED = 7


def run(model, deterministic_limit, **parameters):
    """Solve on one worker; returns the solver, status name and counts."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = deterministic_limit
    for name, value in sorted(parameters.items()):
        setattr(solver.parameters, name, value)
    status = solver.Solve(model)
    counts = {"booleans": solver.NumBooleans(), "branches": solver.NumBranches(),
              "conflicts": solver.NumConflicts(),
              "deterministic_time": round(solver.deterministic_time, 3)}
    return solver, solver.StatusName(status), counts
