# Stand-in runs of the capture and glitch benches

import shutil

from dotgen.ngspice import Run


def fake_wave_runs(monkeypatch, module, cases, folder, empty_rows, logs=None, rows=None,
                   seen=None):
    """Stand in for the module's run_jobs: each job's run folder gets its
    cell's case from folder as the wave file, and a log that gives the case's
    row count, or rows, or the job's own log; a missing case gives empty_rows."""
    def run_jobs(bench, setting, jobs):
        runs = {}
        for job in jobs:
            run_folder = setting.folder / job.name
            run_folder.mkdir()
            case = folder / cases[job.name]
            if case.is_file():
                shutil.copy(case, run_folder / module.WAVE_FILE)
            count = len(case.read_text().splitlines()) - 1 if case.is_file() else empty_rows
            count = count if rows is None else rows
            log = (logs or {}).get(job.name, f"No. of Data Rows : {count}\nrows = {count:e}\n")
            runs[job.name] = Run(run_folder, log, 1.0, 1.0)
            if seen is not None:
                seen.append((bench, job))
        print(f"  fake runs of {bench}: {' '.join(runs)}")
        return runs
    monkeypatch.setattr(module, "run_jobs", run_jobs)
