#pragma once

#include <map>
#include <string>
#include <vector>

namespace haloop::kit {

// a Liberty function such as "!(A * B)" or "((A1 * A2) + B)"; operators ! ' * & + | ^ and parentheses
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

// the side-input values that make the output follow the switching pin, the first
// such assignment in counting order (all side pins at 0 first); a timing group's when
// condition, where given, must hold as well
struct Sensitisation {
    std::map<std::string, bool> side;
    bool inverting = false;  // output falls when the pin rises
};
Sensitisation sensitise(const Function& function, const std::string& pin, const Function* condition = nullptr);

// every such assignment, in counting order
std::vector<Sensitisation> sensitisations(const Function& function, const std::string& pin,
                                          const Function* condition = nullptr);

struct TimingArc;

// the side states of one timing group: those its when condition allows, or every one that the function allows for a
// group without one; refused where a state contradicts the group's timing_sense
std::vector<Sensitisation> arc_sides(const std::string& cell, const Function& function, const TimingArc& arc);

// when_A1_nA2 for A1 high and A2 low
std::string when_tag(const std::map<std::string, bool>& side);

}  // namespace haloop::kit
