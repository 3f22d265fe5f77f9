Design review, second round: cases that held
============================================

Cases from a second review of the plan (read, not simulated, by the reviewer). Each case that
held for the plan is entered here in short, with what this repository does about it.

Case 1: CI judged the accuracy gate on a sample
-----------------------------------------------

The plan's CI ran 3 unseen points at tt, ss and ff while the gate covers 28 points at 5
process corners. A miss at a point outside the sample makes ``culm qa`` in CI call the committed
row stale; deleting the row puts a missing cell back into the library, and a miss at sf or fs is
never seen. Rule, now in the row ``culm-plan:part5:accuracy-gate`` of ``signoff/pending``: CI
runs the whole unseen grid at every process corner built, and only a whole-grid run may call a
row stale. The part built here (library against direct runs) already runs every state at each
written corner's own V and T in CI. Status: the gate is not built yet (issue order 2).

Case 2: ``<corner>`` in a miss row named two things
--------------------------------------------------

The gate runs per process corner (ff) while libraries are written per kit corner
(fast_1p32V_m40C, fast_1p65V_m40C); a row keyed by the process corner would be missed by the
writer and accepted by QA, leaving a missing cell in both fast libraries. Fixed: ``<library>``
in ``culm:liberty:<cell>/<library>/present`` is the written library's corner name
(``culm.pending``), and ``culm.corners.libraries_of_process`` maps a process corner to every
library written from it; tests in ``tests/test_pending.py``. The library-against-direct check
built here already keys its rows by the written library. The accuracy gate, which runs per
process corner, is not built yet; its row in ``signoff/pending`` carries the rule: a miss at a
process corner makes one row for every library written from it, and staleness is judged on the
same mapping.

Case 3: OpenSTA on a tied control pin
-------------------------------------

OpenSTA 3.1 takes a pin tied to a constant as an unannotated input at duty 0.5. Probe
``sta/tied_reset_probe.tcl`` on this repository's library (dfrbp_1, typ_1p20V_25C, reference run
20261222T1537Z-d146e78): 519.7122 pW
with RESET_B tied 1'b1 against 586.1048 pW with RESET_B from a port at duty 1 (-11.3 %);
``set_case_analysis 1`` leaves 519.7122 pW; ``set_power_activity -pins u0/RESET_B -duty 1``
gives 586.1048 pW. The design check is not built yet (issue order 7); its rule (a design case with
RESET_B tied 1'b1 and SCE tied 0, ``sta/leakage.tcl`` setting each tied pin's constant, the case
listed as a miss while it fails) stands in ``culm-plan:part6:tied-pins``, and the README warns
users.
