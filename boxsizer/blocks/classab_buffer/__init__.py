# Block classab_buffer: the unity-gain buffer with complementary input pairs, a folded-cascode
# summing stage and floating class-AB control of a common-source output pair

import tomllib
from pathlib import Path

from . import topology
from .search import (GUARD, NAME, VARIABLES, decode, evaluate_corner, grid_steps, layout_constraints,  # noqa: F401
                     read_settings, sizing_text, without_wiring)


def sized_text(sizing_path, text, config, table_folder, command):
    """The text of the sizing file with the predictions of boxsizer.classab at every corner and
    crossing of the signoff configuration (which includes the specification's limits)."""
    from ... import classab, optimize, sizing, tables

    classab.kept(text)
    loaded = sizing.parse(tomllib.loads(text), sizing_path)
    corners = optimize.read_corners(included(config) + [(config, "config")], sizing_path)
    table_set = tables.Tables(table_folder)
    return classab.with_predictions(text, classab.predict_all(loaded, table_set, corners), command)


def included(config):
    """The files that a signoff configuration includes, as (path, field) for read_corners."""
    from ... import optimize

    data = optimize.read_toml(config, config, "config")
    names = data.get("include", [])
    names = [names] if isinstance(names, str) else names
    return [(Path(name), "include") for name in names]
