"""Set-up checks and the record's write for the sweeps run outside CI."""
import pathlib
import shutil
import subprocess


class SweepError(RuntimeError):
    pass


def check_setup(root, *configs):
    """The sweep's tools and configurations, before any run starts."""
    for tool in ("signoff", "ngspice", "git"):
        if shutil.which(tool) is None:
            raise SweepError(f"{tool} is not on PATH")
    for config in configs:
        if not (pathlib.Path(root) / config).is_file():
            raise SweepError(f"no configuration {config}")


def start(command, root):
    try:
        return subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SweepError(f"cannot start {command[0]}: {error.strerror}") from None


def run_all(commands, root, parallel):
    """Each command in its own process, at most `parallel` at once; (exit code, output) by key, in order."""
    waiting, running, results = list(commands.items()), [], {}
    while waiting or running:
        while waiting and len(running) < parallel:
            key, command = waiting.pop(0)
            running.append((key, start(command, root)))
        key, process = running.pop(0)
        output = process.communicate()[0]
        results[key] = (process.returncode, output)
        print(f"{' '.join(map(str, key)) if isinstance(key, tuple) else key} done (exit {process.returncode})",
              flush=True)
    return {key: results[key] for key in commands}


def revision(root, folders):
    """The short commit and whether the folders that the runs read have uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise SweepError("not in a git checkout, so the record could not name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", *folders], cwd=root, capture_output=True, text=True)
    return commit.stdout.strip(), bool(dirty.stdout.strip())


def write_record(path, lines, measured):
    """The record, written only when at least one run printed a figure, so a broken set-up leaves it as it was."""
    if not measured:
        raise SweepError(f"no run printed a figure, so {pathlib.Path(path).name} was left as it was")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
