"""Judging a planted damage from what a check's bench gave on the damaged
copy and on the original.  One of three statuses:

* ``caught``: both benches ran, the original passes, and the damaged copy shows the
  fault that was planted, the symptom its :class:`fascil.verify.damage.Damage` names
  for the check (``Damage.sees``): the named DRC rule, the named nets or devices in the
  LVS cross-reference, outputs that differ from the Verilog model at some sample, an
  output that does not switch with its input;
* ``not caught``: both ran, and the damaged copy passes, or fails without showing that
  symptom, or the original fails too (the check cannot tell them apart);
* ``bench error``: a bench did not run (ngspice failed, the kit's run broke, kpex
  failed, an exception).  A failure of the check, never a catch.

:func:`settle` writes the verdict to the CI results (:func:`fascil.verify.record.damage`)
and raises unless the damage was caught: :class:`BenchError` for a bench that did not
run, :class:`NotCaught` otherwise.  The damage tests (tests/test_damage_sim.py,
tests/test_damage_layout.py) judge every damage here, and tests/test_damage_crash.py
plants a crash into the same path.

Nothing here runs a bench: the callers run it, through :func:`attempt` (an exception
becomes a :class:`Crashed` result instead of escaping before the verdict is recorded).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

CAUGHT, NOT_CAUGHT, BENCH_ERROR = "caught", "not caught", "bench error"

#: symptoms of the simulation checks (``Damage.sees["sim"]``)
MODEL_MISMATCH = "outputs differ from the Verilog model"
OUTPUT_STUCK = "output does not switch with its input"
SIM_SYMPTOMS = (MODEL_MISMATCH, OUTPUT_STUCK)


class NotCaught(AssertionError):
    """The benches ran, and the damaged copy did not show the planted fault."""


class BenchError(AssertionError):
    """A bench did not run: a failure of the check, never a catch."""


@dataclass(frozen=True)
class Crashed:
    """A bench that raised instead of returning a result."""
    error: str

    @classmethod
    def of(cls, exc: BaseException) -> "Crashed":
        return cls(f"{type(exc).__name__}: {str(exc)[:600]}")


def attempt(bench, *args, **kwargs):
    """``bench(*args, **kwargs)``, or a :class:`Crashed` naming the exception it raised
    (any Exception: a bench that raised did not run, whatever the reason)."""
    try:
        return bench(*args, **kwargs)
    except Exception as exc:        # noqa: BLE001 (every failure is a bench error)
        return Crashed.of(exc)


@dataclass(frozen=True)
class Original:
    """The original's outcome on a check: passes or not, what the check said, and
    ``error`` when its bench did not run.  JSON-able (kept in fascil.verify.record's
    cache, shared by the test workers)."""
    passes: bool
    summary: str
    error: str = ""

    @classmethod
    def of_functional(cls, r) -> "Original":
        """From a :class:`fascil.sim.functional.Result`: passes on logic (every sample
        has the model's sign; the swing is a separate figure), or a Crashed."""
        if isinstance(r, Crashed):
            return cls(False, "", r.error)
        if not r.ran:
            return cls(False, r.details, f"bench did not run: {r.details}")
        return cls(bool(r.logic_ok), r.details)

    @classmethod
    def of_check(cls, r) -> "Original":
        """From a DRC, LVS or arc result (``clean``, ``summary()``; a kit run's
        ``problems``), or a Crashed."""
        if isinstance(r, Crashed):
            return cls(False, "", r.error)
        problems = getattr(r, "problems", None)
        if problems:
            return cls(False, r.summary(), f"the run broke: {'; '.join(problems)[:600]}")
        return cls(bool(r.clean), r.summary())


@dataclass(frozen=True)
class Verdict:
    status: str
    damaged: str            # what the check saw on the damaged copy
    original: str           # ... and on the original
    damaged_fails: bool     # the damaged copy shows the planted fault
    original_passes: bool
    error: str = ""         # status bench error: which bench did not run, and why

    @property
    def caught(self) -> bool:
        return self.status == CAUGHT

    def detail(self) -> str:
        return f"damaged: {self.damaged} | original: {self.original}"


def _verdict(damaged_fails: bool, damaged: str, original: Original,
             error: str = "") -> Verdict:
    if original.error:
        error = "; ".join(e for e in (error, f"original: {original.error}") if e)
    if error:
        status = BENCH_ERROR
    elif damaged_fails and original.passes:
        status = CAUGHT
    else:
        status = NOT_CAUGHT
    return Verdict(status, damaged, original.summary or "-", damaged_fails and not error,
                   original.passes and not original.error, error)


def _crashed(bad) -> str:
    return f"damaged: {bad.error}" if isinstance(bad, Crashed) else ""


# --- the judges, one per kind of check -------------------------------------------------------
def functional(bad, original: Original, sees: tuple[str, ...] = (MODEL_MISMATCH,)
               ) -> Verdict:
    """The current-mode functional bench (:func:`fascil.sim.functional.check_cell`):
    caught when the damaged netlist's bench ran (``Result.ran``) and at least one
    sample differs from the Verilog model (``Result.mismatches``).  A bench that did not
    run, or fails only for too few samples, is not that."""
    if tuple(sees) != (MODEL_MISMATCH,):
        raise ValueError(f"the functional bench sees {MODEL_MISMATCH!r}, not {sees}")
    if err := _crashed(bad):
        return _verdict(False, "-", original, err)
    if not bad.ran:
        return _verdict(False, bad.details, original,
                        f"damaged: bench did not run: {bad.details}")
    n = len(bad.mismatches)
    if n:
        where, want, got = bad.mismatches[0]
        seen = (f"{n} of {bad.samples} samples differ from the Verilog model (first: "
                f"{where} ps want Q={want} got {got} V)")
    elif bad.logic_ok:
        seen = f"outputs follow the model at all {bad.samples} samples"
    else:
        seen = f"no sample differs from the model, yet: {bad.details}"
    return _verdict(n > 0, seen, original)


def arc(bad, original: Original, sees: tuple[str, ...] = (OUTPUT_STUCK,)) -> Verdict:
    """The row cells' arc bench (:func:`fascil.verify.arccheck.check_gds`): caught when
    the bench ran and the output did not switch with its input (``output_stuck``)."""
    if tuple(sees) != (OUTPUT_STUCK,):
        raise ValueError(f"the arc bench judges {OUTPUT_STUCK!r}, not {sees}")
    if err := _crashed(bad):
        return _verdict(False, "-", original, err)
    return _verdict(bool(bad.output_stuck), bad.summary(), original)


def lvs(bad, original: Original, sees: tuple[str, ...]) -> Verdict:
    """Kit LVS (:class:`fascil.verify.lvs.LvsResult`): caught when the run did not
    break, LVS fails, and every pattern of ``sees`` (regular expressions) matches a
    line of the cross-reference's mismatch list (``mismatches``: "net <layout>/<ref>",
    "pin <layout>/<ref>", "device <layout>/<ref>")."""
    if not sees:
        raise ValueError("an LVS damage names what LVS must show (Damage.sees['lvs'])")
    if err := _crashed(bad):
        return _verdict(False, "-", original, err)
    if bad.problems:
        return _verdict(False, bad.summary(), original,
                        f"damaged: the LVS run broke: {'; '.join(bad.problems)}")
    missing = [p for p in sees if not any(re.fullmatch(p, m) for m in bad.mismatches)]
    seen = "; ".join(bad.mismatches) or "match"
    if missing and not bad.clean:
        seen = f"fails without naming {missing}: {seen}"
    return _verdict(not bad.clean and not missing, seen, original)


def drc(bad, original: Original, sees: tuple[str, ...]) -> Verdict:
    """Kit DRC (:class:`fascil.verify.drc.DrcResult`): caught when the run did not break
    and each rule of ``sees`` has at least one violation."""
    if not sees:
        raise ValueError("a DRC damage names the rule it breaks (Damage.sees['drc'])")
    if err := _crashed(bad):
        return _verdict(False, "-", original, err)
    if bad.problems:
        return _verdict(False, bad.summary(), original,
                        f"damaged: the DRC run broke: {'; '.join(bad.problems)}")
    missing = [r for r in sees if not bad.violations.get(r)]
    seen = bad.summary() if not missing else f"no {missing} violation: {bad.summary()}"
    return _verdict(not bad.clean and not missing, seen, original)


# --- the outcome ------------------------------------------------------------------------------
def settle(name: str, check: str, v: Verdict, note: str = "") -> Verdict:
    """Record ``v`` for damage ``name`` and ``check`` (build/ci/results, status caught /
    not caught / bench error) and raise unless caught."""
    from . import record
    detail = v.detail() + (f" | {note}" if note else "")
    record.damage(name, check, v.damaged_fails, v.original_passes, detail,
                  bench_error=v.error)
    if v.status == BENCH_ERROR:
        raise BenchError(f"{name} {check}: bench error, not a catch: {v.error}")
    if v.status != CAUGHT:
        raise NotCaught(f"{name} {check}: NOT caught: {detail}")
    return v
