#pragma once

#include <map>
#include <string>
#include <vector>

namespace haloop::kit {

// A Liberty function such as "!(A * B)" with the operators ! ' * & + | ^ and parentheses. Text that does not
// parse is refused, naming the character.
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

struct Sensitisation {
    std::map<std::string, bool> side;
    bool inverting = false;  // output falls when the pin rises
};

// first of sensitisations
Sensitisation sensitise(const Function& function, const std::string& pin, const Function* condition = nullptr);

// States come in counting order, all side pins at 0 first. Refused where no state makes the output follow the
// pin, and where the condition names the switching pin or a pin that is not an input of the function.
std::vector<Sensitisation> sensitisations(const Function& function, const std::string& pin,
                                          const Function* condition = nullptr);

struct TimingArc;

// Gives the states that the group's when allows, or every state without a when. A state against the group's
// timing_sense is refused, and so is a group that inverts in some states only.
std::vector<Sensitisation> arc_sides(const std::string& cell, const Function& function, const TimingArc& arc);

// tag such as when_A1_nA2
std::string when_tag(const std::map<std::string, bool>& side);

}  // namespace haloop::kit
