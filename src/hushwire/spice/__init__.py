"""ngspice runner: deck templates in spice/templates (and each package's templates/), batch runs, wrdata reads."""
from .runner import render, render_file, run_deck, run_template, read_wrdata, read_meas, template_path  # noqa: F401
