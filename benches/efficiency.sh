#!/usr/bin/env bash
# One configuration of `make efficiency`: the design, or the design with one attempt's patch.
# Usage: benches/efficiency.sh NAME VIEW [PATCH], where VIEW says how the core is simulated
# (extracted, as in CI, or schematic); writes build/efficiency/NAME.log.
set -u
name=$1
view=$2
patch=${3:-}
root=$PWD
work=build/efficiency/$name
log=build/efficiency/$name.log
rm -rf "$work"
mkdir -p "$work"
case $view in
    extracted|schematic) ;;
    *) echo "exit status 1: no core view '$view'" > "$log"; exit 1 ;;
esac

# a copy of the committed tree, so that an attempt never touches the working one
git archive HEAD | tar -x -C "$work" || { echo "exit status 1: no copy of the tree" > "$log"; exit 1; }
if [ -n "$patch" ]; then
    patch -d "$work" -p1 -s < "$patch" || { echo "exit status 1: $patch does not apply" > "$log"; exit 1; }
fi

# the copy shares the working tree's Python environment
mkdir -p "$work/build"
ln -s "$root/build/venv" "$work/build/venv"

# The attempts change the core's schematic and not its drawing, so they simulate the core from its
# schematic.
cd "$work"
if [ "$view" = schematic ]; then
    sed -i '/^name = "sikpa_core"$/{n;d}' signoff/sikpa.toml
fi
{
    make -s lines seq layout > make.log 2>&1 || { echo "exit status 1: the build failed"; exit 1; }
    signoff sim signoff/sikpa.toml sparam dcpower bias --corner tt,slow,slow_cold,fast --samples 0 -j 2 --out runs/small
    first=$?
    signoff sim signoff/sikpa.toml compress twotone --corner tt,slow --samples 0 -j 2 --out runs/large
    second=$?
    echo "exit status $((first | second))"
} > "$root/$log" 2>&1
