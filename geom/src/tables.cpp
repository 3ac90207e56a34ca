// ----------------------------------------------------------------------------
// tables.cpp    readers of the rule and device tables
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace geom {

double parse_number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

namespace {

std::vector<std::vector<std::string>> read_rows(const std::string& path, std::vector<int>& numbers)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read table " + path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;)
            row.push_back(word);
        if (row.empty())
            continue;
        rows.push_back(row);
        numbers.push_back(number);
    }
    if (rows.empty())
        throw Error("table " + path + " has no entries");
    return rows;
}

double number_of(const std::string& text, const std::string& where)
{
    double value = parse_number(text, where);
    if (value < 0)
        throw Error(where + ": '" + text + "' is negative");
    return value;
}

}  // namespace

RuleTable RuleTable::read(const std::string& path)
{
    RuleTable table;
    table.path_ = path;
    std::vector<int> numbers;
    auto rows = read_rows(path, numbers);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        std::string where = path + " line " + std::to_string(numbers[i]);
        const auto& row = rows[i];
        if (row.size() < 4)
            throw Error(where + ": expected name, value, unit and description");
        if (row[2] != "um" && row[2] != "um2")
            throw Error(where + ": unit '" + row[2] + "' is neither um nor um2");
        if (table.values_.count(row[0]))
            throw Error(where + ": rule " + row[0] + " is given twice");
        table.values_[row[0]] = number_of(row[1], where);
    }
    return table;
}

double RuleTable::value(const std::string& rule) const
{
    auto entry = values_.find(rule);
    if (entry == values_.end())
        throw Error("rule " + rule + " is missing from " + path_);
    return entry->second;
}

Coord RuleTable::operator()(const std::string& rule) const
{
    double value = this->value(rule);
    try {
        return um(value);
    } catch (const Error&) {
        throw Error("rule " + rule + " in " + path_ + " is not a whole nanometre");
    }
}

DeviceTable DeviceTable::read(const std::string& path)
{
    DeviceTable table;
    table.path_ = path;
    std::vector<int> numbers;
    auto rows = read_rows(path, numbers);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        std::string where = path + " line " + std::to_string(numbers[i]);
        const auto& row = rows[i];
        if (row.size() < 4)
            throw Error(where + ": expected model, width, length and use");
        if (row[0].rfind("sky130_fd_pr__", 0) != 0)
            throw Error(where + ": '" + row[0] + "' is not a device of the kit");
        table.devices_.push_back(Device{row[0], um(number_of(row[1], where)), um(number_of(row[2], where))});
    }
    return table;
}

const Device& DeviceTable::find(const std::string& model, Coord width, Coord length) const
{
    for (const Device& device : devices_)
        if (device.model == model && device.width == width && device.length == length)
            return device;
    throw Error(model + " W " + format_um(width) + " L " + format_um(length) + " um is not in " + path_);
}

}  // namespace geom
