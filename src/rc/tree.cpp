#include "rc/tree.h"

#include "util/error.h"

#include <cctype>
#include <queue>
#include <set>

namespace arrivalcalc::rc {

int Tree::find(const std::string& name) const
{
    for (std::size_t i = 0; i < nodes.size(); ++i) {
        if (nodes[i].name == name)
            return static_cast<int>(i);
    }
    return -1;
}

double Tree::wire_capacitance() const
{
    double total = 0.0;
    for (const Node& node : nodes)
        total += node.ground_capacitance + node.coupling_capacitance;
    return total;
}

double Tree::pin_capacitance() const
{
    double total = 0.0;
    for (const Node& node : nodes)
        total += node.pin_capacitance;
    return total;
}

double Tree::total_capacitance() const
{
    return wire_capacitance() + pin_capacitance();
}

namespace {

class Builder {
public:
    Builder(const spef::Spef& spef, const spef::Net& net, const PinCapacitance& pins)
        : spef_(spef), net_(net), pins_(pins)
    {
    }

    Tree build()
    {
        tree_.net = net_.name;
        connections();
        capacitors();
        for (const spef::Resistor& resistor : net_.resistors) {
            add_node(resistor.node_1, resistor.line);
            add_node(resistor.node_2, resistor.line);
        }

        tree_.lumped = net_.resistors.empty();
        if (!tree_.lumped)
            connect();
        return std::move(tree_);
    }

private:
    const spef::Spef& spef_;
    const spef::Net& net_;
    const PinCapacitance& pins_;
    Tree tree_;
    std::map<std::string, int> index_;
    std::vector<int> first_line_;
    std::set<std::string> resistor_nodes_;
    int root_ = -1;

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        fail_at(spef_.file, line, "net " + net_.name + ": " + message);
    }

    int add_node(const std::string& name, int line)
    {
        auto [position, added] = index_.emplace(name, static_cast<int>(tree_.nodes.size()));
        if (added) {
            Node node;
            node.name = name;
            tree_.nodes.push_back(node);
            first_line_.push_back(line);
        }
        return position->second;
    }

    // Driver and loads

    void connections()
    {
        const spef::Connection* driver = nullptr;
        for (const spef::Connection& connection : net_.connections) {
            if (connection.direction == 'B')
                fail(connection.line, "bidirectional connection " + connection.name + " is not supported");
            bool drives = connection.port ? connection.direction == 'I' : connection.direction == 'O';
            if (drives) {
                if (driver)
                    fail(connection.line, "second driver " + connection.name + " beside " + driver->name);
                driver = &connection;
            }
        }
        if (!driver)
            fail(net_.line, "no driver in *CONN");

        root_ = add_node(driver->name, driver->line);
        for (const spef::Connection& connection : net_.connections) {
            if (&connection == driver)
                continue;
            auto pin = pins_.find(connection.name);
            if (pin == pins_.end())
                fail(connection.line, "no pin capacitance given for load " + connection.name);
            int node = add_node(connection.name, connection.line);
            tree_.nodes[node].pin_capacitance = pin->second;
            tree_.nodes[node].load = true;
            tree_.loads.push_back(node);
        }

        for (const auto& [name, capacitance] : pins_) {
            if (!net_.find_connection(name) || name == driver->name)
                fail(net_.line, "pin capacitance given for " + name + ", which is not a load of the net");
        }
    }

    // A node belongs to this net when the net names it in *CONN or *RES, or
    // when it is written net:number
    bool local(const std::string& name) const
    {
        if (net_.find_connection(name) || resistor_nodes_.count(name))
            return true;
        std::string prefix = net_.name + spef_.delimiter;
        if (name.size() <= prefix.size() || name.compare(0, prefix.size(), prefix) != 0)
            return false;
        for (std::size_t i = prefix.size(); i < name.size(); ++i) {
            if (!std::isdigit(static_cast<unsigned char>(name[i])))
                return false;
        }
        return true;
    }

    void capacitors()
    {
        for (const spef::Resistor& resistor : net_.resistors) {
            resistor_nodes_.insert(resistor.node_1);
            resistor_nodes_.insert(resistor.node_2);
        }

        for (const spef::Capacitor& capacitor : net_.capacitors) {
            if (capacitor.other_node.empty()) {
                int node = add_node(capacitor.node, capacitor.line);
                tree_.nodes[node].ground_capacitance += capacitor.value;
                continue;
            }

            bool first_local = local(capacitor.node);
            bool second_local = local(capacitor.other_node);
            if (first_local && second_local)
                fail(capacitor.line, "coupling capacitor between two nodes of this net, " +
                                         capacitor.node + " and " + capacitor.other_node);
            if (!first_local && !second_local)
                fail(capacitor.line, "coupling capacitor between " + capacitor.node + " and " +
                                         capacitor.other_node + ", neither on this net");

            const std::string& name = first_local ? capacitor.node : capacitor.other_node;
            int node = add_node(name, capacitor.line);
            tree_.nodes[node].coupling_capacitance += capacitor.value;
            tree_.coupling_count += 1;
            tree_.coupling_total += capacitor.value;
        }
    }

    // Breadth-first walk from the driver, then reorder so parents come first

    void connect()
    {
        struct Edge {
            int other;
            std::size_t resistor;
        };
        std::vector<std::vector<Edge>> edges(tree_.nodes.size());
        for (std::size_t i = 0; i < net_.resistors.size(); ++i) {
            const spef::Resistor& resistor = net_.resistors[i];
            int first = index_.at(resistor.node_1);
            int second = index_.at(resistor.node_2);
            if (first == second)
                fail(resistor.line, "resistor loop at node " + resistor.node_1 + " (both ends)");
            edges[first].push_back({second, i});
            edges[second].push_back({first, i});
        }

        std::size_t none = net_.resistors.size();
        std::vector<bool> reached(tree_.nodes.size(), false);
        std::vector<std::size_t> parent_resistor(tree_.nodes.size(), none);
        std::vector<int> order;
        std::queue<int> pending;
        reached[root_] = true;
        pending.push(root_);

        while (!pending.empty()) {
            int node = pending.front();
            pending.pop();
            order.push_back(node);
            for (const Edge& edge : edges[node]) {
                if (edge.resistor == parent_resistor[node])
                    continue;
                if (reached[edge.other])
                    fail(net_.resistors[edge.resistor].line,
                         "resistor loop at node " + tree_.nodes[edge.other].name);
                // the nodal solve needs a conductance, and merging shorted nodes is not built
                if (!(net_.resistors[edge.resistor].value > 0.0))
                    fail(net_.resistors[edge.resistor].line,
                         "resistor to node " + tree_.nodes[edge.other].name + " is not positive; a short "
                         "between two nodes is not supported");
                reached[edge.other] = true;
                parent_resistor[edge.other] = edge.resistor;
                tree_.nodes[edge.other].parent = node;
                tree_.nodes[edge.other].resistance = net_.resistors[edge.resistor].value;
                pending.push(edge.other);
            }
        }

        for (int load : tree_.loads) {
            if (!reached[load])
                fail(first_line_[load], "load pin " + tree_.nodes[load].name +
                                            " is reached by no resistor from driver " +
                                            tree_.nodes[root_].name);
        }
        for (std::size_t node = 0; node < tree_.nodes.size(); ++node) {
            if (!reached[node])
                fail(first_line_[node], "floating node " + tree_.nodes[node].name +
                                            ", not connected to driver " + tree_.nodes[root_].name);
        }

        reorder(order);
    }

    void reorder(const std::vector<int>& order)
    {
        std::vector<int> position(tree_.nodes.size());
        for (std::size_t i = 0; i < order.size(); ++i)
            position[order[i]] = static_cast<int>(i);

        std::vector<Node> nodes;
        nodes.reserve(order.size());
        for (int old_index : order) {
            Node node = tree_.nodes[old_index];
            if (node.parent >= 0)
                node.parent = position[node.parent];
            nodes.push_back(node);
        }
        tree_.nodes = std::move(nodes);
        for (int& load : tree_.loads)
            load = position[load];
    }
};

}  // namespace

Tree build_tree(const spef::Spef& spef, const spef::Net& net, const PinCapacitance& pins)
{
    return Builder(spef, net, pins).build();
}

std::vector<double> elmore(const Tree& tree)
{
    std::size_t count = tree.nodes.size();
    std::vector<double> delay(count, 0.0);
    if (tree.lumped)
        return delay;

    // capacitance at and beyond each node, children before parents
    std::vector<double> downstream(count);
    for (std::size_t i = 0; i < count; ++i)
        downstream[i] = tree.nodes[i].capacitance();
    for (std::size_t i = count; i-- > 1;)
        downstream[tree.nodes[i].parent] += downstream[i];

    for (std::size_t i = 1; i < count; ++i) {
        const Node& node = tree.nodes[i];
        delay[i] = delay[node.parent] + node.resistance * downstream[i];
    }
    return delay;
}

}  // namespace arrivalcalc::rc
