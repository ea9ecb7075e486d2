#!/usr/bin/env bash
# Install the packages that the build and the tests need, if any are missing
set -euo pipefail

python_exe="${PYTHON_EXE:-/opt/eda/bin/python3}"
apt_packages=(cmake g++ make libboost-dev nlohmann-json3-dev libtomlplusplus-dev libcli11-dev catch2 rsync tcl tcllib)
pip_packages=(gdstk pytest matplotlib)

# Nothing below may write to HOME, because CI runs with an empty one.
export PIP_NO_CACHE_DIR=1
export PIP_DISABLE_PIP_VERSION_CHECK=1
export DEBIAN_FRONTEND=noninteractive

if [[ ! -x $python_exe ]]; then
    echo "install-deps: no executable Python at $python_exe (set PYTHON_EXE)" >&2
    exit 1
fi

missing_apt() {
    local package status
    for package in "${apt_packages[@]}"; do
        status=$(dpkg-query -W -f='${Status}' "$package" 2>/dev/null || true)
        [[ $status == "install ok installed" ]] || echo "$package"
    done
}

missing_pip() {
    local module
    for module in "${pip_packages[@]}"; do
        "$python_exe" -c "import $module" >/dev/null 2>&1 || echo "$module"
    done
}

mapfile -t apt_missing < <(missing_apt)
mapfile -t pip_missing < <(missing_pip)

if (( ${#apt_missing[@]} == 0 && ${#pip_missing[@]} == 0 )); then
    echo "install-deps: all packages present"
    exit 0
fi

if (( EUID != 0 )); then
    echo "install-deps: missing packages, and not root to install them" >&2
    if (( ${#apt_missing[@]} )); then
        echo "  apt: ${apt_missing[*]}" >&2
    fi
    if (( ${#pip_missing[@]} )); then
        echo "  pip into $python_exe: ${pip_missing[*]}" >&2
    fi
    exit 1
fi

# Install
if (( ${#apt_missing[@]} )); then
    echo "install-deps: apt-get install ${apt_missing[*]}"
    apt-get update
    apt-get install -y --no-install-recommends "${apt_missing[@]}"
fi

if (( ${#pip_missing[@]} )); then
    echo "install-deps: pip install ${pip_missing[*]} into $python_exe"
    "$python_exe" -m pip install --no-cache-dir "${pip_missing[@]}"
fi

# Check again
mapfile -t apt_missing < <(missing_apt)
mapfile -t pip_missing < <(missing_pip)
if (( ${#apt_missing[@]} || ${#pip_missing[@]} )); then
    echo "install-deps: still missing after install: ${apt_missing[*]} ${pip_missing[*]}" >&2
    exit 1
fi
echo "install-deps: all packages present"
