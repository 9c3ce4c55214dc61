# ----------------------------------------------------------------------------
# study_models.py : leakage with the kit leakage sections
# ----------------------------------------------------------------------------

from pathlib import Path

from . import flow, geometry, kit, leakage


GEOMETRIES = (*geometry.MODES, "none")


def study_texts(cells, mode):
    """{cell: subckt text} of the study run; the kit text as it is for mode none."""
    texts = {}
    for logic in cells:
        name = logic.view.name
        library = kit.library_of(name)
        texts[name] = kit.subckt_text(library, name) if mode == "none" else geometry.cell_text(library, name, mode)
    return texts


def study_leakage(cells, corners, folder, jobs, mode="chain"):
    """{(corner, cell): CellLeakage} of every state with the kit leakage sections and derived geometry.

    One deck a leakage section: tt_leak sweeps the tt corners, leak the ss and ff corners.
    The written library never takes these runs, because sign-off simulates the kit netlist
    with the combined sections.
    """
    if mode not in GEOMETRIES:
        raise geometry.GeometryError(f"unknown geometry mode {mode!r}, expected one of {', '.join(GEOMETRIES)}")
    if not cells or not corners:
        return {}
    texts = study_texts(cells, mode)
    sections = {}
    for corner in corners:
        sections.setdefault(kit.leakage_section(corner.section), []).append(corner)
    models = {name: kit.leakage_model_lines(name) for name in sections}

    folder = Path(folder)
    found = {}
    with flow.worker_pool(max(1, min(jobs, len(sections)))) as pool:
        runs = [pool.submit(leakage.characterise, name, chosen, cells, folder / name, models[name], texts)
                for name, chosen in sections.items()]
        for run in runs:
            found.update(run.result())
    return found
