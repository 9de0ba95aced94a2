#!/usr/bin/env bash
# Set-up on a fresh machine of this project's kind: installs the Debian packages
# the project uses when they are missing, and checks the EDA tools and the
# process kit that come with the machine (none of them can be fetched here).
# Exits non-zero, saying what is missing, when something can't be had.
set -uo pipefail
need_apt=()
for pair in patch:patch make:make tclsh:tcl git:git timeout:coreutils diff:diffutils; do
    cmd=${pair%%:*}; pkg=${pair#*:}
    command -v "$cmd" >/dev/null 2>&1 || need_apt+=("$pkg")
done
ls -d /usr/share/tcltk/tcllib* >/dev/null 2>&1 || need_apt+=(tcllib)
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing ${need_apt[*]}"
    if [ "$(id -u)" -ne 0 ]; then echo "setup: not root, can't install ${need_apt[*]}"; exit 1; fi
    { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"; } \
        || { echo "setup: apt-get install ${need_apt[*]} failed"; exit 1; }
fi
missing=()
for cmd in magic netgen klayout ngspice openroad sta yosys iverilog vvp; do
    command -v "$cmd" >/dev/null 2>&1 || missing+=("$cmd")
done
if [ ${#missing[@]} -gt 0 ]; then echo "setup: not on PATH: ${missing[*]}"; exit 1; fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/${PDK:-sky130A}" ]; then
    echo "setup: PDK_ROOT does not hold ${PDK:-sky130A}"; exit 1
fi
exit 0
