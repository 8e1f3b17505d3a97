#pragma once

#include <map>
#include <string>
#include <vector>

namespace haloop::kit {

// a Liberty function such as "!(A * B)" or "((A1 * A2) + B)", with the operators ! ' * & + | ^ and parentheses.
// Text that does not parse is refused, naming the character
class Function {
public:
    explicit Function(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& inputs) const;
    const std::vector<std::string>& pins() const { return pins_; }
    const std::string& text() const { return text_; }

private:
    struct Node {
        char op = 0;  // v for a pin, 0 or 1 for a constant, ! * + ^
        std::string pin;
        int left = -1, right = -1;
    };
    std::string text_;
    std::vector<Node> nodes_;
    std::vector<std::string> pins_;
    int root_ = -1;

    friend class FunctionParser;
};

// side-input values that make the output follow the switching pin
struct Sensitisation {
    std::map<std::string, bool> side;
    bool inverting = false;  // output falls when the pin rises
};

// the first such values in counting order (all side pins at 0 first) under which the condition, where given, holds
Sensitisation sensitise(const Function& function, const std::string& pin, const Function* condition = nullptr);

// every such assignment in counting order. Refused where there is none, or where the condition names the switching
// pin or a pin that is not an input of the function
std::vector<Sensitisation> sensitisations(const Function& function, const std::string& pin,
                                          const Function* condition = nullptr);

struct TimingArc;

// the side states of one timing group, those that its when allows or, without a when, every one that the function
// allows. A state that contradicts the group's timing_sense is refused, and so is a group that inverts in some
// states only
std::vector<Sensitisation> arc_sides(const std::string& cell, const Function& function, const TimingArc& arc);

// when_A1_nA2 for A1 high and A2 low
std::string when_tag(const std::map<std::string, bool>& side);

}  // namespace haloop::kit
