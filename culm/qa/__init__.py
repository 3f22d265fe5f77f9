"""Part 5: QA of the written libraries against the project's own ngspice runs."""
