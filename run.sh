#!/usr/bin/env bash
# goodwake-lna set-up and jobs
set -euo pipefail
cd "$(dirname "$0")"

case "${1:-}" in
  signoff) targets=(signoff) ;;
  test) targets=(layout test) ;;
  check) targets=(check) ;;
  *) echo "usage: ./run.sh signoff | test | check"; exit 2 ;;
esac

# Install make through apt, with sudo only where it is there and needed.
if ! command -v make >/dev/null; then
  if [ "$(id -u)" = 0 ]; then apt=(apt-get); else apt=(sudo apt-get); fi
  echo "installing make"
  "${apt[@]}" update -qq
  DEBIAN_FRONTEND=noninteractive "${apt[@]}" install -y -qq --no-install-recommends make >/dev/null
fi

# Install the Python packages
echo "installing Python packages"
python3 -m pip install --quiet -r requirements.txt

make "${targets[@]}"
