# ----------------------------------------------------------------------------
# study.py : the leakage studies over the kit corners
# ----------------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

from . import corners as corner_table
from . import devices, flow, kit, leakage, pending, predict, rank, shipped
from .liberty.header import read_header
from .outputs import DEFAULT_CELLS, Staged, writable


LEAKAGE_REPORT = Path("report") / "leakage_corners.csv"


def short(cell):
    return cell.rsplit("__", 1)[-1]


def device_figures(views, chosen, build, jobs):
    """{corner: {finger size: DeviceFigures}}, one ngspice run a process section."""
    sizes = devices.finger_sizes(views)
    folder = Path(build) / "runs" / "devices"
    if folder.exists():
        shutil.rmtree(folder)
    sections = [section for section in corner_table.SECTIONS if any(corner.section == section for corner in chosen)]
    found = {}
    with flow.worker_pool(min(jobs, len(sections))) as pool:
        runs = {section: pool.submit(devices.characterise, section,
                                     [corner for corner in chosen if corner.section == section], sizes,
                                     folder / section)
                for section in sections}
        for section, run in runs.items():
            found.update(run.result())
            print(f"devices: section {section}, {len(sizes)} finger sizes", file=sys.stderr, flush=True)
    by_corner = {corner.name: {} for corner in chosen}
    for (corner, size), entry in found.items():
        by_corner[corner][size] = entry
    return by_corner, found


def chosen_corners(corner_names):
    if corner_names:
        return [corner_table.corner(name) for name in dict.fromkeys(corner_names)]
    return list(corner_table.CORNERS.values())


def analysed_cells():
    """{cell: (view, logic)} of the six cells of the plan."""
    library = flow.kit_library(DEFAULT_CELLS)
    header = read_header(kit.liberty_path(library, corner_table.sample()[0].name))
    return {view.name: (view, logic) for view, logic in (flow.analyse(name, header) for name in DEFAULT_CELLS)}


def state_cells(analysed):
    """{cell: (whens, {pg_pin: pg_type})} of analysed cells, as the leakage report reader takes them."""
    return {name: ([state.when for state in logic.states], dict(view.supplies)) for name, (view, logic) in analysed.items()}


def rank_study(corner_names, build, jobs=None, leakage_path=None, pending_path="signoff/pending", gate=False):
    """Rank figures at every chosen corner; returns the exit status."""
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    build = Path(build)
    chosen = chosen_corners(corner_names)
    leakage_path = Path(leakage_path) if leakage_path else build / LEAKAGE_REPORT
    rows = rank.rank_rows(pending_path)
    analysed = analysed_cells()
    predictions = {name: predict.predict(logic) for name, (_, logic) in analysed.items()}
    cells = state_cells(analysed)
    measured = rank.read_leakage(leakage_path, cells, [corner.name for corner in chosen])

    writable([build / "study", build / "runs"])
    by_corner, found = device_figures([view for view, _ in analysed.values()], chosen, build, jobs)
    figures, state_rows = [], []
    for corner in chosen:
        figures += rank.corner_figures(corner.name, list(cells), predictions, measured, by_corner[corner.name])
        state_rows += [(corner.name, cell, state, measured[(corner.name, cell, state.when)], by_corner[corner.name])
                       for cell in cells for state in predictions[cell]]
    with Staged() as staged:
        staged.write(build / "study" / "rank.csv", rank.figures_text(figures))
        staged.write(build / "study" / "rank_states.csv", rank.states_text(state_rows))
        staged.write(build / "study" / "devices.csv", devices.report_text(found))
        staged.commit()

    report(figures, chosen)
    missing = rank.unlisted(figures, rows)
    complete = {corner.name for corner in chosen} == set(corner_table.CORNERS)
    wrong = rank.wrong_rows(figures, rows, complete) if gate else []
    for figure in missing:
        print(f"unlisted rank figure {figure.key}: {figure.text()}"
              f"{'' if figure.value is None else f', under {rank.BOUND}'}")
    for row, why in wrong:
        print(f"rank row {row} in {pending_path}: {why}")
    listed = sum(figure.miss for figure in figures) - len(missing)
    places = f"{len(chosen)} corner{'s' if len(chosen) != 1 else ''}"
    print(f"rank study: {len(figures)} figures at {places}, {listed} under {rank.BOUND} or undefined "
          f"and listed, {len(missing)} not listed; reports in {build / 'study'}")
    return 1 if gate and (missing or wrong) else 0


def report(figures, chosen):
    lowest = rank.lowest(figures)
    pooled = {(figure.corner, figure.predictor): figure for figure in figures if figure.subject == rank.POOLED}
    print(f"{'corner':14} {'predictor':9} {'pooled':>22}   lowest cell")
    for corner in chosen:
        for name in rank.PREDICTORS:
            low = lowest[(corner.name, name)]
            print(f"{corner.name:14} {name:9} {pooled[(corner.name, name)].text():>22}   "
                  f"{short(low.subject)} {low.text()}")


# ----------------------------------------------------------------------------
# Shipped leakage
# ----------------------------------------------------------------------------

def shipped_study(corner_names, build, jobs=None, leakage_path=None, pending_path="signoff/pending", gate=False):
    """Medians against the shipped leakage of the written run and the study run; returns the exit status."""
    from . import study_models

    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    build = Path(build)
    chosen = chosen_corners(corner_names)
    leakage_path = Path(leakage_path) if leakage_path else build / LEAKAGE_REPORT
    rows = pending.prefixed_rows(pending_path, shipped.PREFIX)
    analysed = analysed_cells()
    cells = state_cells(analysed)
    whens = {name: entry[0] for name, entry in cells.items()}
    written = rank.read_leakage(leakage_path, cells, [corner.name for corner in chosen])

    writable([build / "study", build / "runs"])
    folder = build / "runs" / "leakage_study"
    if folder.exists():
        shutil.rmtree(folder)
    results = study_models.study_leakage([logic for _, logic in analysed.values()], chosen, folder, jobs)
    study_path = build / "study" / "leakage_study.csv"
    with Staged() as staged:
        staged.write(study_path, leakage.report_text(results, {name: view for name, (view, _) in analysed.items()}))
        staged.commit()
    studied = rank.read_leakage(study_path, cells, [corner.name for corner in chosen])

    figures = []
    for corner in chosen:
        values = shipped.shipped_states(corner.name, analysed)
        figures += [shipped.corner_figure(corner, "written", written, values, whens),
                    shipped.corner_figure(corner, "study", studied, values, whens)]
    with Staged() as staged:
        staged.write(build / "study" / "shipped_states.csv", shipped.states_text(figures))
        staged.write(build / "study" / "shipped_medians.csv", shipped.medians_text(figures))
        staged.commit()
    for index in range(0, len(figures), 2):
        shipped.histogram(figures[index:index + 2], build / "study" / f"shipped_{figures[index].corner}.png")

    print(f"{'corner':14} {'written run':>14} {'study run':>12}   shipped higher   worst cells of the written run")
    for index in range(0, len(figures), 2):
        own, study_run = figures[index:index + 2]
        worst = ", ".join(f"{short(cell)} {error:.0%}" for cell, error in own.worst_cells())
        print(f"{own.corner:14} {own.median:>14.1%} {study_run.median:>12.1%}   "
              f"{own.higher:>2} of {len(own.states):<2} states   {worst}")
        for cell in own.left_out + study_run.left_out:
            print(f"{own.corner}: {cell} left out for a lost state")
    missing = shipped.unlisted(figures, rows)
    complete = {corner.name for corner in chosen} == set(corner_table.CORNERS)
    wrong = shipped.wrong_rows(figures, rows, complete) if gate else []
    for figure in missing:
        print(f"unlisted shipped-leakage miss {figure.key}: {figure.text()}, over {shipped.BOUND:.0%}")
    for row, why in wrong:
        print(f"shipped row {row} in {pending_path}: {why}")
    listed = sum(figure.miss for figure in figures) - len(missing)
    print(f"shipped study: {len(chosen)} corners, {listed} over {shipped.BOUND:.0%} and listed, {len(missing)} not "
          f"listed; reports and histograms in {build / 'study'}")
    return 1 if gate and (missing or wrong) else 0
