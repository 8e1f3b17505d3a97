#include "kit/function.hpp"

#include <algorithm>
#include <cctype>
#include <optional>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/liberty.hpp"

namespace haloop::kit {

class FunctionParser {
public:
    FunctionParser(Function& function) : function_(function), text_(function.text_) {}

    void parse()
    {
        function_.root_ = parse_or();
        skip();
        if (position_ != text_.size())
            fail("unexpected text");
    }

private:
    Function& function_;
    const std::string& text_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& why)
    {
        throw Error(fmt::format("can't read Liberty function \"{}\" at character {}: {}", text_, position_ + 1, why));
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool take(char c)
    {
        skip();
        if (position_ < text_.size() && text_[position_] == c) {
            ++position_;
            return true;
        }
        return false;
    }

    int add(char op, int left = -1, int right = -1, const std::string& pin = "")
    {
        function_.nodes_.push_back({op, pin, left, right});
        return static_cast<int>(function_.nodes_.size()) - 1;
    }

    int parse_or()
    {
        int left = parse_xor();
        while (take('+') || take('|'))
            left = add('+', left, parse_xor());
        return left;
    }

    int parse_xor()
    {
        int left = parse_and();
        while (take('^'))
            left = add('^', left, parse_and());
        return left;
    }

    bool starts_factor()
    {
        skip();
        if (position_ >= text_.size())
            return false;
        char c = text_[position_];
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!';
    }

    // juxtaposition (A B) is AND
    int parse_and()
    {
        int left = parse_not();
        for (;;) {
            if (take('*') || take('&'))
                left = add('*', left, parse_not());
            else if (starts_factor())
                left = add('*', left, parse_not());
            else
                return left;
        }
    }

    int parse_not()
    {
        if (take('!'))
            return add('!', parse_not());
        int operand = parse_primary();
        while (take('\''))
            operand = add('!', operand);
        return operand;
    }

    int parse_primary()
    {
        skip();

        // bracketed expression
        if (take('(')) {
            int inner = parse_or();
            if (!take(')'))
                fail("missing )");
            return inner;
        }

        // pin or constant
        size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        if (start == position_)
            fail("expected a pin, a constant or (");
        std::string word = text_.substr(start, position_ - start);
        if (word == "0" || word == "1")
            return add(word[0]);
        if (!std::isalpha(static_cast<unsigned char>(word[0])) && word[0] != '_')
            fail(fmt::format("{} is not a pin name", word));
        auto& pins = function_.pins_;
        if (std::find(pins.begin(), pins.end(), word) == pins.end())
            pins.push_back(word);
        return add('v', -1, -1, word);
    }
};

Function::Function(const std::string& text) : text_(text)
{
    std::string trimmed = text;
    trimmed.erase(std::remove(trimmed.begin(), trimmed.end(), '"'), trimmed.end());
    text_ = trimmed;
    FunctionParser(*this).parse();
    std::sort(pins_.begin(), pins_.end());
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const
{
    std::vector<signed char> value(nodes_.size(), -1);
    // Nodes are stored children first, so one pass in order evaluates the tree.
    for (size_t k = 0; k < nodes_.size(); ++k) {
        const Node& node = nodes_[k];
        switch (node.op) {
        case '0': value[k] = 0; break;
        case '1': value[k] = 1; break;
        case 'v': {
            auto found = inputs.find(node.pin);
            if (found == inputs.end())
                throw Error(fmt::format("function \"{}\" needs a value for pin {}", text_, node.pin));
            value[k] = found->second;
            break;
        }
        case '!': value[k] = !value[node.left]; break;
        case '*': value[k] = value[node.left] && value[node.right]; break;
        case '+': value[k] = value[node.left] || value[node.right]; break;
        case '^': value[k] = value[node.left] != value[node.right]; break;
        }
    }
    return value[root_];
}

std::vector<Sensitisation> sensitisations(const Function& function, const std::string& pin,
                                          const Function* condition)
{
    // side pins
    const auto& pins = function.pins();
    if (std::find(pins.begin(), pins.end(), pin) == pins.end())
        throw Error(fmt::format("pin {} is not an input of \"{}\"", pin, function.text()));
    std::vector<std::string> side;
    for (const auto& other : pins)
        if (other != pin)
            side.push_back(other);

    // condition pin check
    if (condition)
        for (const auto& other : condition->pins()) {
            if (other == pin)
                throw Error(fmt::format("condition \"{}\" holds the switching pin {}", condition->text(), pin));
            if (std::find(side.begin(), side.end(), other) == side.end())
                throw Error(fmt::format("condition \"{}\" names {}, which is not an input of \"{}\"",
                                        condition->text(), other, function.text()));
        }

    // states that follow the pin
    std::vector<Sensitisation> found;
    for (unsigned code = 0; code < (1u << side.size()); ++code) {
        std::map<std::string, bool> inputs;
        // The first side pin takes the highest bit, so counting order is the pins' order.
        for (size_t k = 0; k < side.size(); ++k)
            inputs[side[k]] = (code >> (side.size() - 1 - k)) & 1u;
        if (condition && !condition->evaluate(inputs))
            continue;
        inputs[pin] = false;
        bool low = function.evaluate(inputs);
        inputs[pin] = true;
        bool high = function.evaluate(inputs);
        if (low != high) {
            inputs.erase(pin);
            found.push_back({inputs, high == false});
        }
    }

    if (found.empty() && condition)
        throw Error(fmt::format("no side values under \"{}\" make \"{}\" follow pin {}", condition->text(),
                                function.text(), pin));
    if (found.empty())
        throw Error(fmt::format("no side values make \"{}\" follow pin {}", function.text(), pin));
    return found;
}

Sensitisation sensitise(const Function& function, const std::string& pin, const Function* condition)
{
    return sensitisations(function, pin, condition).front();
}

std::string when_tag(const std::map<std::string, bool>& side)
{
    std::string tag = "when";
    for (const auto& [pin, high] : side)
        tag += fmt::format("_{}{}", high ? "" : "n", pin);
    return tag;
}

std::vector<Sensitisation> arc_sides(const std::string& cell, const Function& function, const TimingArc& arc)
{
    // states under the when
    std::optional<Function> condition;
    if (!arc.when.empty())
        condition.emplace(arc.when);
    auto states = sensitisations(function, arc.related_pin, condition ? &*condition : nullptr);

    // timing sense check
    bool positive = arc.timing_sense == "positive_unate";
    bool negative = arc.timing_sense == "negative_unate";
    for (const auto& state : states) {
        if ((positive && state.inverting) || (negative && !state.inverting))
            throw Error(fmt::format("{}: the group from {}{} is {}, but side values {} make it {}", cell,
                                    arc.related_pin, arc.when.empty() ? "" : " when " + arc.when, arc.timing_sense,
                                    when_tag(state.side), state.inverting ? "inverting" : "non-inverting"));
        if (state.inverting != states.front().inverting)
            throw Error(fmt::format("{}: the group from {}{} is inverting in some side states and not in others",
                                    cell, arc.related_pin, arc.when.empty() ? "" : " when " + arc.when));
    }
    return states;
}

}  // namespace haloop::kit
