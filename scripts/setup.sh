#!/bin/sh
# ---------------------------------------------------------------------------
# setup.sh    Installs the packages that the build needs
# ---------------------------------------------------------------------------
set -e

# Debian packages
missing=""
for package in cmake g++ make patch nlohmann-json3-dev; do
  dpkg -s "$package" > /dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing > /dev/null
fi

# Python packages
PYTHON=${PYTHON:-python3}
for module in gdstk pytest numpy klayout; do
  "$PYTHON" -c "import $module" 2> /dev/null || "$PYTHON" -m pip install -q "$module"
done

# Machine tools, which no package here provides in the version the kit needs
for tool in ngspice iverilog openroad signoff; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
