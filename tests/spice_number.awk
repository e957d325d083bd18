# SPICE number reader
# number(word) reads a SPICE number with its scale suffix, or gives "none". The tests that read
# decks and netlists in awk take this function in front of their own program.
function number(word,    value, unit, scale) {
    if (!match(word, /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?/)) return "none"
    value = substr(word, 1, RLENGTH)
    unit = tolower(substr(word, RLENGTH + 1))
    if (unit == "") return value + 0
    if (unit ~ /^meg/) return value * 1e6
    scale["t"] = 1e12; scale["g"] = 1e9; scale["k"] = 1e3; scale["m"] = 1e-3
    scale["u"] = 1e-6; scale["n"] = 1e-9; scale["p"] = 1e-12; scale["f"] = 1e-15
    unit = substr(unit, 1, 1)
    return (unit in scale) ? value * scale[unit] : "none"
}
