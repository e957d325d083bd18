// SVG picture writer
#include "svg/svg.hpp"

#include <algorithm>
#include <array>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace ed {

namespace {

constexpr Coord kNanometresPerPixel = kNanometresPerMicron / kSvgPixelsPerMicron;
constexpr Coord kMarginPixels = 20;
constexpr int kFontPixels = 14;

// Distinct hues that stay readable at partial opacity
constexpr std::array<const char*, 12> kPalette = {
    "#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b",
    "#e377c2", "#17becf", "#bcbd22", "#7f7f7f", "#393b79", "#637939",
};

std::string escape(const std::string& text) {
    std::string out;
    for (char c : text) {
        switch (c) {
        case '&': out += "&amp;"; break;
        case '<': out += "&lt;"; break;
        case '>': out += "&gt;"; break;
        case '"': out += "&quot;"; break;
        default: out += c;
        }
    }
    return out;
}

// Maps layout nanometres to picture pixels, flipping y
class Canvas {
public:
    explicit Canvas(const Rect& extent) : extent_(extent) {}

    std::string x(Coord nm) const { return pixels(nm - extent_.x0 + kMarginPixels * kNanometresPerPixel); }
    std::string y(Coord nm) const { return pixels(extent_.y1 - nm + kMarginPixels * kNanometresPerPixel); }
    std::string width() const { return pixels(extent_.width() + 2 * kMarginPixels * kNanometresPerPixel); }
    std::string height() const { return pixels(extent_.height() + 2 * kMarginPixels * kNanometresPerPixel); }

    std::string rect(const Rect& r) const {
        return "x=\"" + x(r.x0) + "\" y=\"" + y(r.y1) + "\" width=\"" + pixels(r.width()) + "\" height=\"" +
               pixels(r.height()) + "\"";
    }

    // Prints a length exactly, with one decimal only when needed
    static std::string pixels(Coord nm) {
        const bool negative = nm < 0;
        const Coord magnitude = negative ? -nm : nm;
        std::string text = std::to_string(magnitude / kNanometresPerPixel);
        const Coord tenths = magnitude % kNanometresPerPixel;
        if (tenths != 0) text += "." + std::to_string(tenths);
        return negative ? "-" + text : text;
    }

private:
    Rect extent_;
};

}  // namespace

void write_svg(const std::string& path, const CellLayout& cell, const std::string& note) {
    static_assert(kNanometresPerPixel == 10, "pixels() prints one decimal");
    if (cell.outline.empty()) throw std::runtime_error(path + ": cell " + cell.name + " has an empty outline");

    // Find the extent of everything drawn
    Rect extent = cell.outline;
    for (const Shape& shape : cell.shapes) {
        extent.x0 = std::min(extent.x0, shape.rect.x0);
        extent.y0 = std::min(extent.y0, shape.rect.y0);
        extent.x1 = std::max(extent.x1, shape.rect.x1);
        extent.y1 = std::max(extent.y1, shape.rect.y1);
    }
    for (const Label& label : cell.labels) {
        extent.x0 = std::min(extent.x0, label.at.x);
        extent.y0 = std::min(extent.y0, label.at.y);
        extent.x1 = std::max(extent.x1, label.at.x);
        extent.y1 = std::max(extent.y1, label.at.y);
    }
    const Canvas canvas(extent);

    // Order layers by first appearance
    std::vector<std::string> layers;
    for (const Shape& shape : cell.shapes) {
        if (std::find(layers.begin(), layers.end(), shape.layer) == layers.end()) layers.push_back(shape.layer);
    }

    std::ostringstream out;
    out << "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n";
    if (!note.empty()) out << "<!-- " << escape(note) << " -->\n";
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << canvas.width() << "\" height=\""
        << canvas.height() << "\" viewBox=\"0 0 " << canvas.width() << " " << canvas.height()
        << "\" style=\"background:#ffffff\">\n";
    out << "  <title>" << escape(cell.name) << "</title>\n";

    // Draw one group per layer
    for (std::size_t i = 0; i < layers.size(); ++i) {
        const char* colour = kPalette[i % kPalette.size()];
        out << "  <g id=\"layer-" << escape(layers[i]) << "\" fill=\"" << colour
            << "\" fill-opacity=\"0.4\" stroke=\"" << colour << "\" stroke-width=\"1\">\n";
        out << "    <title>" << escape(layers[i]) << "</title>\n";
        for (const Shape& shape : cell.shapes) {
            if (shape.layer != layers[i]) continue;
            out << "    <rect " << canvas.rect(shape.rect) << "/>\n";
        }
        out << "  </g>\n";
    }

    // Draw the outline dashed
    out << "  <rect id=\"outline\" " << canvas.rect(cell.outline)
        << " fill=\"none\" stroke=\"#000000\" stroke-width=\"1.5\" stroke-dasharray=\"6 4\"/>\n";

    // Write labels centred on their points
    out << "  <g font-family=\"monospace\" font-size=\"" << kFontPixels
        << "\" text-anchor=\"middle\" dominant-baseline=\"middle\" fill=\"#000000\">\n";
    for (const Label& label : cell.labels) {
        out << "    <text x=\"" << canvas.x(label.at.x) << "\" y=\"" << canvas.y(label.at.y) << "\">"
            << escape(label.text) << "</text>\n";
    }
    out << "  </g>\n";
    out << "</svg>\n";

    // Store the picture
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw std::runtime_error(path + ": cannot open for writing: " + std::strerror(errno));
    file << out.str();
    file.close();
    if (!file) throw std::runtime_error(path + ": write failed");
}

}  // namespace ed
