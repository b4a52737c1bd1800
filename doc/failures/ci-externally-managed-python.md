# CI could not install its Python packages

## What failed

With PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, as on a clean CI machine, `python3 -m pip install -r requirements.txt` in .ci/run stopped with "externally-managed-environment" (PEP 668), so no package the tests and benches import was installed.

## Cause

Debian's own python3 (3.13 under /usr/bin) is marked externally managed and refuses pip outside a virtual environment. Development had run in a separate venv, so the failure showed only in a clean environment.

## Fix

.ci/run creates build/venv with the system python3 (`python3 -m venv build/venv`), installs requirements.txt there and puts build/venv/bin first on PATH. make, pytest and the post scripts that signoff starts with `python3` then all use the venv. python3-venv joins the Debian packages that .ci/run installs when missing. On a clean clone, with that environment, the install took about 25 s together with pytest (158 passed) and `make layout`.
