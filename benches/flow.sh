#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# The flow is run by 'make flow'. This bench only reads its reports.
python3 "$root/benches/flow_reports.py" "$root/build/flow"
